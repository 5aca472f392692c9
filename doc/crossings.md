# Crossings

The three corners of the specification move process, passives, supply and temperature together. The crossings move them against each other within the specification's ranges (3.0 to 3.6 V on vddio, 1.08 to 1.32 V on the core supply, -40 to 125 C), and each block's shortest bench is run once at each of them: drive, loop, ripple, wake, sparam, ls_supply, pgate, railgood and raildip. The route bench is left out because one run takes up to 12 minutes, and the late-rail bench because the rail-dip bench restarts the regulator through the same path at every crossing.

Every binding row was met at every crossing, so no block was changed and no crossing became a row of its own. The only miss is the insertion-loss stretch goal with slow devices at 125 C, as at the slow corner. The shunt cell is the extracted ug_shunt (the layout key of signoff/ullgate.toml), and ug_ireg, ug_pgate and the rest of the macro are schematic.

## Running

`make crossings` runs every crossing in turn with

```
signoff sim crossings/ullgate_crossings.toml drive loop ripple wake sparam ls_supply pgate railgood raildip --corner NAME --samples 0 -j 2
```

and writes one log for each crossing under `build/crossings/`. `CROSS_JOBS` sets the job count. The configuration includes signoff/ullgate.toml and adds the corners below, so CI never runs them. The target fails when a binding row is missed or cannot be measured at any crossing. The target then writes the tables under Results from those logs with `scripts/crossings_tables.py` into `build/crossings/tables.md`, and they are copied here from it unchanged.

The run recorded here was made on commit 814690d (the rail-good detector, the io_ok path of the sequencer, ug_pgate's faster detector and the rail benches' clock-cycle means) with `CROSS_JOBS=3`, and took 13 minutes on an 8-core machine shared with other runs. An earlier run on commit db31885 missed raildip_settle (683 ns) and raildip_ready (2.2 ns) at fast_wcs_cold. Both came from a kick in the simulation at the edge of ready's bridge, which drives nothing in the macro (design notes), and the bench now judges the pair on one clock cycle's mean. Before the supply-fault repairs, a run on commit 2b51d70 met every binding row of the first six benches.

## Crossings

| crossing | MOS | HBT | resistors | capacitors | temp (C) | vddio (V) | core (V) | iref (uA) |
|---|---|---|---|---|---|---|---|---|
| slow | ss | wcs | wcs | wcs | -40 | 3.0 | 1.08 | 20 |
| slow_cold_split | ss | wcs | wcs | wcs | -40 | 3.6 | 1.08 | 20 |
| fast_hot_low | ff | bcs | bcs | bcs | 125 | 3.0 | 1.08 | 20 |
| slow_bcs_cold | ss | wcs | bcs | bcs | -40 | 3.0 | 1.08 | 20 |
| slow_bcs_hot | ss | wcs | bcs | bcs | 125 | 3.0 | 1.08 | 20 |
| fast_wcs_cold | ff | bcs | wcs | wcs | -40 | 3.6 | 1.32 | 20 |
| fast_wcs_hot | ff | bcs | wcs | wcs | 125 | 3.6 | 1.32 | 20 |
| slow_hot_iref | ss | wcs | wcs | wcs | 125 | 3.0 | 1.08 | 22 |

We chose the supplies as follows:

- The locked slow corner is already slow and cold, so it is run again here unchanged. slow_cold_split raises vddio to 3.6 V with the core at 1.08 V, where the level shifters' core-driven NMOS devices are weakest against their vddio latch.
- fast_hot_low puts both supplies at the bottom of their ranges with fast devices at 125 C.
- In the passive crossings, slow devices keep the low supplies of the slow corner and fast devices the high supplies of the fast corner, so each differs from a locked corner only in its passives and temperature.
- slow_hot_iref is the slow corner at 125 C, where the rsil damping resistors are highest, with the reference current 10% high.

## How the rows apply at an added corner

- The S-parameter rows carry their own temperatures (`at`), so the sparam bench runs at -40, 27 and 125 C at every crossing and a cold and a hot crossing with the same devices give the same figures. The tables give the worst of the three.
- pass_headroom carries 3.0 V and -40 C, so at every crossing it is judged there with the crossing's devices and passives. The ripple bench also prints the headroom at the crossing's own supply and temperature, which the tables give in a separate line.
- Rows with `corners` (the mismatch, power-down, active-power and route_typical rows) are not judged at an added corner in a `signoff run`. `signoff sim --corner` puts the named corner in place of each row's own, so the mismatch row would run its 30 samples at every crossing, and the target passes `--samples 0` to leave it out.
- The benches with a reference source take the current from `.param iref_ua = 20`. signoff writes a corner's params both before and after the deck, and ngspice keeps the last definition, so a corner that sets iref_ua overrides the default and every other corner keeps 20 uA. The drive bench at slow_hot_iref was checked to carry `.param iref_ua=22` after the deck.

## Results

### slow

| row | limit | figure |
|---|---|---|
| insertion_loss | at most 3 dB | 2.761 dB at 125 C |
| isolation | at least 18 dB | 27.35 dB at 125 C |
| return_loss | at least 8 dB | 27.00 dB at 125 C |
| output_return_loss | at least 8 dB | 16.16 dB at 125 C |
| tx_rx_isolation | at least 18 dB | 29.86 dB at 125 C |
| ripple | at most 5 % | 1.53 % |
| pass_headroom, 3.0 V and -40 C | at least 100 mV | 839 mV |
| pass headroom at the crossing's own supply and temperature | - | 839 mV |
| settle | at most 500 ns | 243.5 ns |
| base_current | at most 0.5 mA | 0.3971 mA |
| damping_drop | at most 30 mV | 10.38 mV |
| loop_phase_margin | at least 50 deg | 69.4 deg (UGF 11.6 MHz) |
| shifter_core_loss | at most 0.1 V | 2.1e-07 V |
| shifter outb with its input low, at vddio | - | 3.000 V |
| insertion_loss_stretch (stretch, gates nothing) | at most 2.5 dB | 2.761 dB at 125 C, missed |
| pgate_release_margin | at least 100 mV | 252.2 mV |
| pgate_missed_reset | at most 0 events | 0 events |
| pgate_assert_margin | at least 50 mV | 162.5 mV |
| pgate_assert_headroom | at least 100 mV | 262.8 mV |
| pgate_discharge | at most 200 ns | 90.8 ns |
| railgood_rise_margin | at least 100 mV | 229 mV |
| railgood_hold | at least 100 mV | 461 mV |
| raildip_peak | at most 0.5 mA | 0.4072 mA |
| raildip_settle | at most 500 ns | 263.9 ns |
| raildip_ready | at most 2 ns | 1.1 ns |

### slow_cold_split

| row | limit | figure |
|---|---|---|
| insertion_loss | at most 3 dB | 2.761 dB at 125 C |
| isolation | at least 18 dB | 27.35 dB at 125 C |
| return_loss | at least 8 dB | 27.00 dB at 125 C |
| output_return_loss | at least 8 dB | 16.16 dB at 125 C |
| tx_rx_isolation | at least 18 dB | 29.86 dB at 125 C |
| ripple | at most 5 % | 1.47 % |
| pass_headroom, 3.0 V and -40 C | at least 100 mV | 839 mV |
| pass headroom at the crossing's own supply and temperature | - | 1435 mV |
| settle | at most 500 ns | 240.7 ns |
| base_current | at most 0.5 mA | 0.3990 mA |
| damping_drop | at most 30 mV | 10.43 mV |
| loop_phase_margin | at least 50 deg | 71.2 deg (UGF 14.0 MHz) |
| shifter_core_loss | at most 0.1 V | 1.6e-07 V |
| shifter outb with its input low, at vddio | - | 3.600 V |
| insertion_loss_stretch (stretch, gates nothing) | at most 2.5 dB | 2.761 dB at 125 C, missed |
| pgate_release_margin | at least 100 mV | 252.2 mV |
| pgate_missed_reset | at most 0 events | 0 events |
| pgate_assert_margin | at least 50 mV | 162.5 mV |
| pgate_assert_headroom | at least 100 mV | 262.8 mV |
| pgate_discharge | at most 200 ns | 90.8 ns |
| railgood_rise_margin | at least 100 mV | 211 mV |
| railgood_hold | at least 100 mV | 450 mV |
| raildip_peak | at most 0.5 mA | 0.4076 mA |
| raildip_settle | at most 500 ns | 257.5 ns |
| raildip_ready | at most 2 ns | 1.1 ns |

### fast_hot_low

| row | limit | figure |
|---|---|---|
| insertion_loss | at most 3 dB | 2.123 dB at 125 C |
| isolation | at least 18 dB | 33.48 dB at 125 C |
| return_loss | at least 8 dB | 28.87 dB at -40 C |
| output_return_loss | at least 8 dB | 17.11 dB at 125 C |
| tx_rx_isolation | at least 18 dB | 35.56 dB at 125 C |
| ripple | at most 5 % | 2.12 % |
| pass_headroom, 3.0 V and -40 C | at least 100 mV | 1049 mV |
| pass headroom at the crossing's own supply and temperature | - | 1047 mV |
| settle | at most 500 ns | 174.8 ns |
| base_current | at most 0.5 mA | 0.3806 mA |
| damping_drop | at most 30 mV | 12.91 mV |
| loop_phase_margin | at least 50 deg | 64.2 deg (UGF 16.1 MHz) |
| shifter_core_loss | at most 0.1 V | 2.1e-05 V |
| shifter outb with its input low, at vddio | - | 3.000 V |
| insertion_loss_stretch (stretch, gates nothing) | at most 2.5 dB | 2.123 dB at 125 C |
| pgate_release_margin | at least 100 mV | 360.0 mV |
| pgate_missed_reset | at most 0 events | 0 events |
| pgate_assert_margin | at least 50 mV | 290.2 mV |
| pgate_assert_headroom | at least 100 mV | 408.5 mV |
| pgate_discharge | at most 200 ns | 89.9 ns |
| railgood_rise_margin | at least 100 mV | 372 mV |
| railgood_hold | at least 100 mV | 547 mV |
| raildip_peak | at most 0.5 mA | 0.4031 mA |
| raildip_settle | at most 500 ns | 222.4 ns |
| raildip_ready | at most 2 ns | 1.1 ns |

### slow_bcs_cold

| row | limit | figure |
|---|---|---|
| insertion_loss | at most 3 dB | 2.756 dB at 125 C |
| isolation | at least 18 dB | 27.35 dB at 125 C |
| return_loss | at least 8 dB | 27.08 dB at 125 C |
| output_return_loss | at least 8 dB | 16.17 dB at 125 C |
| tx_rx_isolation | at least 18 dB | 29.86 dB at 125 C |
| ripple | at most 5 % | 2.06 % |
| pass_headroom, 3.0 V and -40 C | at least 100 mV | 933 mV |
| pass headroom at the crossing's own supply and temperature | - | 933 mV |
| settle | at most 500 ns | 170.0 ns |
| base_current | at most 0.5 mA | 0.3983 mA |
| damping_drop | at most 30 mV | 8.20 mV |
| loop_phase_margin | at least 50 deg | 65.1 deg (UGF 17.9 MHz) |
| shifter_core_loss | at most 0.1 V | 2.1e-07 V |
| shifter outb with its input low, at vddio | - | 3.000 V |
| insertion_loss_stretch (stretch, gates nothing) | at most 2.5 dB | 2.756 dB at 125 C, missed |
| pgate_release_margin | at least 100 mV | 299.2 mV |
| pgate_missed_reset | at most 0 events | 0 events |
| pgate_assert_margin | at least 50 mV | 206.1 mV |
| pgate_assert_headroom | at least 100 mV | 216.4 mV |
| pgate_discharge | at most 200 ns | 71.5 ns |
| railgood_rise_margin | at least 100 mV | 217 mV |
| railgood_hold | at least 100 mV | 601 mV |
| raildip_peak | at most 0.5 mA | 0.4062 mA |
| raildip_settle | at most 500 ns | 214.4 ns |
| raildip_ready | at most 2 ns | 1.1 ns |

### slow_bcs_hot

| row | limit | figure |
|---|---|---|
| insertion_loss | at most 3 dB | 2.756 dB at 125 C |
| isolation | at least 18 dB | 27.35 dB at 125 C |
| return_loss | at least 8 dB | 27.08 dB at 125 C |
| output_return_loss | at least 8 dB | 16.17 dB at 125 C |
| tx_rx_isolation | at least 18 dB | 29.86 dB at 125 C |
| ripple | at most 5 % | 2.20 % |
| pass_headroom, 3.0 V and -40 C | at least 100 mV | 933 mV |
| pass headroom at the crossing's own supply and temperature | - | 953 mV |
| settle | at most 500 ns | 177.3 ns |
| base_current | at most 0.5 mA | 0.3669 mA |
| damping_drop | at most 30 mV | 12.44 mV |
| loop_phase_margin | at least 50 deg | 64.9 deg (UGF 14.3 MHz) |
| shifter_core_loss | at most 0.1 V | 7.3e-06 V |
| shifter outb with its input low, at vddio | - | 3.000 V |
| insertion_loss_stretch (stretch, gates nothing) | at most 2.5 dB | 2.756 dB at 125 C, missed |
| pgate_release_margin | at least 100 mV | 331.6 mV |
| pgate_missed_reset | at most 0 events | 0 events |
| pgate_assert_margin | at least 50 mV | 247.1 mV |
| pgate_assert_headroom | at least 100 mV | 279.0 mV |
| pgate_discharge | at most 200 ns | 106.2 ns |
| railgood_rise_margin | at least 100 mV | 304 mV |
| railgood_hold | at least 100 mV | 495 mV |
| raildip_peak | at most 0.5 mA | 0.4047 mA |
| raildip_settle | at most 500 ns | 232.4 ns |
| raildip_ready | at most 2 ns | 1.1 ns |

### fast_wcs_cold

| row | limit | figure |
|---|---|---|
| insertion_loss | at most 3 dB | 2.125 dB at 125 C |
| isolation | at least 18 dB | 33.48 dB at 125 C |
| return_loss | at least 8 dB | 28.71 dB at -40 C |
| output_return_loss | at least 8 dB | 17.08 dB at 125 C |
| tx_rx_isolation | at least 18 dB | 35.56 dB at 125 C |
| ripple | at most 5 % | 1.58 % |
| pass_headroom, 3.0 V and -40 C | at least 100 mV | 953 mV |
| pass headroom at the crossing's own supply and temperature | - | 1552 mV |
| settle | at most 500 ns | 237.8 ns |
| base_current | at most 0.5 mA | 0.3996 mA |
| damping_drop | at most 30 mV | 10.45 mV |
| loop_phase_margin | at least 50 deg | 71.8 deg (UGF 15.2 MHz) |
| shifter_core_loss | at most 0.1 V | 2.4e-07 V |
| shifter outb with its input low, at vddio | - | 3.600 V |
| insertion_loss_stretch (stretch, gates nothing) | at most 2.5 dB | 2.125 dB at 125 C |
| pgate_release_margin | at least 100 mV | 280.2 mV |
| pgate_missed_reset | at most 0 events | 0 events |
| pgate_assert_margin | at least 50 mV | 203.8 mV |
| pgate_assert_headroom | at least 100 mV | 615.3 mV |
| pgate_discharge | at most 200 ns | 63.3 ns |
| railgood_rise_margin | at least 100 mV | 250 mV |
| railgood_hold | at least 100 mV | 527 mV |
| raildip_peak | at most 0.5 mA | 0.4203 mA |
| raildip_settle | at most 500 ns | 259.6 ns |
| raildip_ready | at most 2 ns | 1.1 ns |

### fast_wcs_hot

| row | limit | figure |
|---|---|---|
| insertion_loss | at most 3 dB | 2.125 dB at 125 C |
| isolation | at least 18 dB | 33.48 dB at 125 C |
| return_loss | at least 8 dB | 28.71 dB at -40 C |
| output_return_loss | at least 8 dB | 17.08 dB at 125 C |
| tx_rx_isolation | at least 18 dB | 35.56 dB at 125 C |
| ripple | at most 5 % | 1.40 % |
| pass_headroom, 3.0 V and -40 C | at least 100 mV | 953 mV |
| pass headroom at the crossing's own supply and temperature | - | 1532 mV |
| settle | at most 500 ns | 246.5 ns |
| base_current | at most 0.5 mA | 0.3885 mA |
| damping_drop | at most 30 mV | 16.72 mV |
| loop_phase_margin | at least 50 deg | 69.3 deg (UGF 13.0 MHz) |
| shifter_core_loss | at most 0.1 V | 2.3e-05 V |
| shifter outb with its input low, at vddio | - | 3.600 V |
| insertion_loss_stretch (stretch, gates nothing) | at most 2.5 dB | 2.125 dB at 125 C |
| pgate_release_margin | at least 100 mV | 284.6 mV |
| pgate_missed_reset | at most 0 events | 0 events |
| pgate_assert_margin | at least 50 mV | 221.3 mV |
| pgate_assert_headroom | at least 100 mV | 715.2 mV |
| pgate_discharge | at most 200 ns | 104.3 ns |
| railgood_rise_margin | at least 100 mV | 383 mV |
| railgood_hold | at least 100 mV | 377 mV |
| raildip_peak | at most 0.5 mA | 0.4034 mA |
| raildip_settle | at most 500 ns | 302.6 ns |
| raildip_ready | at most 2 ns | 1.1 ns |

### slow_hot_iref

| row | limit | figure |
|---|---|---|
| insertion_loss | at most 3 dB | 2.753 dB at 125 C |
| isolation | at least 18 dB | 27.51 dB at 125 C |
| return_loss | at least 8 dB | 27.07 dB at 125 C |
| output_return_loss | at least 8 dB | 16.19 dB at 125 C |
| tx_rx_isolation | at least 18 dB | 30.03 dB at 125 C |
| ripple | at most 5 % | 2.08 % |
| pass_headroom, 3.0 V and -40 C | at least 100 mV | 752 mV |
| pass headroom at the crossing's own supply and temperature | - | 822 mV |
| settle | at most 500 ns | 252.4 ns |
| base_current | at most 0.5 mA | 0.3815 mA |
| damping_drop | at most 30 mV | 16.42 mV |
| loop_phase_margin | at least 50 deg | 68.0 deg (UGF 9.9 MHz) |
| shifter_core_loss | at most 0.1 V | 7.3e-06 V |
| shifter outb with its input low, at vddio | - | 3.000 V |
| insertion_loss_stretch (stretch, gates nothing) | at most 2.5 dB | 2.753 dB at 125 C, missed |
| pgate_release_margin | at least 100 mV | 253.7 mV |
| pgate_missed_reset | at most 0 events | 0 events |
| pgate_assert_margin | at least 50 mV | 178.1 mV |
| pgate_assert_headroom | at least 100 mV | 350.9 mV |
| pgate_discharge | at most 200 ns | 136.5 ns |
| railgood_rise_margin | at least 100 mV | 333 mV |
| railgood_hold | at least 100 mV | 336 mV |
| raildip_peak | at most 0.5 mA | 0.4037 mA |
| raildip_settle | at most 500 ns | 334.3 ns |
| raildip_ready | at most 2 ns | 1.2 ns |

## Findings

- The lowest phase margin is 64.2 degrees, with fast devices at 125 C and low supplies (fast_hot_low).
- The highest damping drop is 16.7 mV at fast_wcs_hot. The highest base current is 0.3996 mA at fast_wcs_cold.
- The settling time from the enable edge is at most 252.4 ns (slow_hot_iref), and from the I/O rail's return after a dip at most 334.3 ns, also at slow_hot_iref. The peak base current over a dip is at most 0.4203 mA (fast_wcs_cold), and ready falls within 1.2 ns of the detector's trip everywhere.
- The rail-good detector lets the regulator start at least 211 mV under 3.0 V (slow_cold_split), and the pass device keeps at least 336 mV of headroom where the detector stops it on a falling rail (slow_hot_iref).
- ug_pgate releases at least 252 mV above the register's working level, asserts again at least 162 mV above it, and missed no reset at any crossing.
- The output return loss is at least 16.16 dB and the TX-to-RX isolation at least 29.86 dB, both with slow devices at 125 C.
- The lowest pass-device headroom at a crossing's own conditions is 822 mV at slow_hot_iref. The row's own condition gives at least 752 mV, also at slow_hot_iref.
- The level shifter's outb reaches vddio with its input low, and stays within 25 uV of vddio once its core supply is lost, at every crossing.
