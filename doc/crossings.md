# Crossings

The three corners of the specification move process, passives, supply and temperature together. The crossings move them against each other within the specification's ranges (3.0 to 3.6 V on vddio, 1.08 to 1.32 V on the core supply, -40 to 125 C), and each block's shortest bench is run once at each of them: drive, loop, ripple, wake, sparam and ls_supply. The route bench is left out because one run takes up to 12 minutes.

Every binding row was met at every crossing, so no block was changed and no crossing became a row of its own. The only miss is the insertion-loss stretch goal with slow devices at 125 C, as at the slow corner. The shunt cell is the extracted ug_shunt (the layout key of signoff/ullgate.toml), and ug_ireg, ug_pgate and the rest of the macro are schematic.

## Running

`make crossings` runs every crossing in turn with

```
signoff sim crossings/ullgate_crossings.toml drive loop ripple wake sparam ls_supply --corner NAME --samples 0 -j 2
```

and writes one log for each crossing under `build/crossings/`. The configuration includes signoff/ullgate.toml and adds the corners below, so CI never runs them. The target fails when a binding row is missed or cannot be measured at any crossing. The target then writes the tables under Results from those logs with `scripts/crossings_tables.py` into `build/crossings/tables.md`, and they are copied here from it unchanged. The run recorded here was made on commit 2b51d70 (the extracted shunt cell, the 40 degree TL3 stub and the repairs R2 to R8 of the design review) and took 3 minutes on 2 cores. An earlier run on commit 17c3313, all schematic and with the 60 degree stub, met the same rows; its worst insertion loss was 2.637 dB at slow.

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
| insertion_loss | at most 3 dB | 2.722 dB at 125 C |
| isolation | at least 18 dB | 27.34 dB at 125 C |
| return_loss | at least 8 dB | 25.69 dB at 125 C |
| ripple | at most 5 % | 1.64 % |
| pass_headroom, 3.0 V and -40 C | at least 100 mV | 832 mV |
| pass headroom at the crossing's own supply and temperature | - | 832 mV |
| settle | at most 500 ns | 224.2 ns |
| base_current | at most 0.5 mA | 0.4000 mA |
| damping_drop | at most 30 mV | 10.46 mV |
| loop_phase_margin | at least 50 deg | 69.4 deg (UGF 11.6 MHz) |
| shifter_core_loss | at most 0.1 V | 7.4e-09 V |
| shifter output in the on state | - | 2.969 V |
| insertion_loss_stretch (stretch, gates nothing) | at most 2.5 dB | 2.722 dB at 125 C, missed |

### slow_cold_split

| row | limit | figure |
|---|---|---|
| insertion_loss | at most 3 dB | 2.722 dB at 125 C |
| isolation | at least 18 dB | 27.34 dB at 125 C |
| return_loss | at least 8 dB | 25.69 dB at 125 C |
| ripple | at most 5 % | 1.55 % |
| pass_headroom, 3.0 V and -40 C | at least 100 mV | 832 mV |
| pass headroom at the crossing's own supply and temperature | - | 1432 mV |
| settle | at most 500 ns | 221.3 ns |
| base_current | at most 0.5 mA | 0.4002 mA |
| damping_drop | at most 30 mV | 10.46 mV |
| loop_phase_margin | at least 50 deg | 71.2 deg (UGF 14.0 MHz) |
| shifter_core_loss | at most 0.1 V | 1.1e-09 V |
| shifter output in the on state | - | 3.557 V |
| insertion_loss_stretch (stretch, gates nothing) | at most 2.5 dB | 2.722 dB at 125 C, missed |

### fast_hot_low

| row | limit | figure |
|---|---|---|
| insertion_loss | at most 3 dB | 2.080 dB at 125 C |
| isolation | at least 18 dB | 33.47 dB at 125 C |
| return_loss | at least 8 dB | 26.79 dB at -40 C |
| ripple | at most 5 % | 1.83 % |
| pass_headroom, 3.0 V and -40 C | at least 100 mV | 1047 mV |
| pass headroom at the crossing's own supply and temperature | - | 1003 mV |
| settle | at most 500 ns | 145.5 ns |
| base_current | at most 0.5 mA | 0.3997 mA |
| damping_drop | at most 30 mV | 13.56 mV |
| loop_phase_margin | at least 50 deg | 63.8 deg (UGF 16.3 MHz) |
| shifter_core_loss | at most 0.1 V | 6.7e-08 V |
| shifter output in the on state | - | 2.971 V |
| insertion_loss_stretch (stretch, gates nothing) | at most 2.5 dB | 2.080 dB at 125 C |

### slow_bcs_cold

| row | limit | figure |
|---|---|---|
| insertion_loss | at most 3 dB | 2.718 dB at 125 C |
| isolation | at least 18 dB | 27.34 dB at 125 C |
| return_loss | at least 8 dB | 25.76 dB at 125 C |
| ripple | at most 5 % | 1.91 % |
| pass_headroom, 3.0 V and -40 C | at least 100 mV | 928 mV |
| pass headroom at the crossing's own supply and temperature | - | 928 mV |
| settle | at most 500 ns | 148.4 ns |
| base_current | at most 0.5 mA | 0.4001 mA |
| damping_drop | at most 30 mV | 8.24 mV |
| loop_phase_margin | at least 50 deg | 65.1 deg (UGF 17.9 MHz) |
| shifter_core_loss | at most 0.1 V | 7.4e-09 V |
| shifter output in the on state | - | 2.969 V |
| insertion_loss_stretch (stretch, gates nothing) | at most 2.5 dB | 2.718 dB at 125 C, missed |

### slow_bcs_hot

| row | limit | figure |
|---|---|---|
| insertion_loss | at most 3 dB | 2.718 dB at 125 C |
| isolation | at least 18 dB | 27.34 dB at 125 C |
| return_loss | at least 8 dB | 25.76 dB at 125 C |
| ripple | at most 5 % | 1.87 % |
| pass_headroom, 3.0 V and -40 C | at least 100 mV | 928 mV |
| pass headroom at the crossing's own supply and temperature | - | 875 mV |
| settle | at most 500 ns | 147.3 ns |
| base_current | at most 0.5 mA | 0.3990 mA |
| damping_drop | at most 30 mV | 13.53 mV |
| loop_phase_margin | at least 50 deg | 64.1 deg (UGF 14.7 MHz) |
| shifter_core_loss | at most 0.1 V | 5.2e-08 V |
| shifter output in the on state | - | 2.970 V |
| insertion_loss_stretch (stretch, gates nothing) | at most 2.5 dB | 2.718 dB at 125 C, missed |

### fast_wcs_cold

| row | limit | figure |
|---|---|---|
| insertion_loss | at most 3 dB | 2.081 dB at 125 C |
| isolation | at least 18 dB | 33.46 dB at 125 C |
| return_loss | at least 8 dB | 26.72 dB at -40 C |
| ripple | at most 5 % | 1.65 % |
| pass_headroom, 3.0 V and -40 C | at least 100 mV | 950 mV |
| pass headroom at the crossing's own supply and temperature | - | 1550 mV |
| settle | at most 500 ns | 218.4 ns |
| base_current | at most 0.5 mA | 0.4003 mA |
| damping_drop | at most 30 mV | 10.47 mV |
| loop_phase_margin | at least 50 deg | 71.8 deg (UGF 15.2 MHz) |
| shifter_core_loss | at most 0.1 V | 1.2e-08 V |
| shifter output in the on state | - | 3.559 V |
| insertion_loss_stretch (stretch, gates nothing) | at most 2.5 dB | 2.081 dB at 125 C |

### fast_wcs_hot

| row | limit | figure |
|---|---|---|
| insertion_loss | at most 3 dB | 2.081 dB at 125 C |
| isolation | at least 18 dB | 33.46 dB at 125 C |
| return_loss | at least 8 dB | 26.72 dB at -40 C |
| ripple | at most 5 % | 1.38 % |
| pass_headroom, 3.0 V and -40 C | at least 100 mV | 950 mV |
| pass headroom at the crossing's own supply and temperature | - | 1502 mV |
| settle | at most 500 ns | 222.2 ns |
| base_current | at most 0.5 mA | 0.4001 mA |
| damping_drop | at most 30 mV | 17.22 mV |
| loop_phase_margin | at least 50 deg | 69.3 deg (UGF 13.0 MHz) |
| shifter_core_loss | at most 0.1 V | 7.1e-08 V |
| shifter output in the on state | - | 3.563 V |
| insertion_loss_stretch (stretch, gates nothing) | at most 2.5 dB | 2.081 dB at 125 C |

### slow_hot_iref

| row | limit | figure |
|---|---|---|
| insertion_loss | at most 3 dB | 2.713 dB at 125 C |
| isolation | at least 18 dB | 27.50 dB at 125 C |
| return_loss | at least 8 dB | 25.74 dB at 125 C |
| ripple | at most 5 % | 1.81 % |
| pass_headroom, 3.0 V and -40 C | at least 100 mV | 739 mV |
| pass headroom at the crossing's own supply and temperature | - | 677 mV |
| settle | at most 500 ns | 227.0 ns |
| base_current | at most 0.5 mA | 0.4368 mA |
| damping_drop | at most 30 mV | 18.80 mV |
| loop_phase_margin | at least 50 deg | 67.6 deg (UGF 10.0 MHz) |
| shifter_core_loss | at most 0.1 V | 5.2e-08 V |
| shifter output in the on state | - | 2.970 V |
| insertion_loss_stretch (stretch, gates nothing) | at most 2.5 dB | 2.713 dB at 125 C, missed |


## Findings

- The lowest phase margin is 63.8 degrees, with fast devices at 125 C and low supplies (fast_hot_low), against 65.0 degrees at the fast corner.
- The highest damping drop is 18.8 mV at slow_hot_iref, where the base current is 0.437 mA. In the earlier schematic run on 17c3313, the drive bench's 30 mismatch samples at that crossing, run once with `signoff sim crossings/ullgate_crossings.toml drive --corner slow_hot_iref -j 2`, reached 0.450 mA and 19.3 mV at most.
- The settling time is at most 227.0 ns everywhere. The crossings with best-case capacitors settle fastest (145 to 148 ns).
- The lowest pass-device headroom at a crossing's own conditions is 677 mV at slow_hot_iref. The row's own condition gives at least 739 mV at every crossing.
- The level shifter reaches 2.97 V at 3.0 V and 3.56 V at 3.6 V in the on state, and is pulled under 0.1 uV once its core supply is lost, at every crossing.
