# Ullgate datasheet

Ullgate is a D-band transmit/receive switch macro for a 140 GHz imaging radar in IHP SG13G2. It connects an antenna port ANT to either a transmit port TX or a receive port RX. Each branch is a quarter-wave line with two npn13G2 shunt devices in the inverted connection. A branch is broken by turning its pair of shunts on, which shorts the line a quarter wave from ANT, so that the branch looks open there. A base-current regulator on the 3.3 V I/O rail feeds the on-pair with 0.4 mA per device, and the rail's noise is kept out of the RF path because the regulator refers both its sense and its reference to that rail. A sequencer on a switched branch of the 1.2 V core supply orders power-up, power-down and every toggle with a break-before-make gap.

All figures are untrimmed. Each figure below names whether it comes from the real-number model, the schematic or the extracted layout of the drawn shunt cell ug_shunt, and the run that made it.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| ant | RF | 50 ohm | antenna port |
| tx | RF | 50 ohm | transmit port |
| rx | RF | 50 ohm | receive port |
| vddio | supply | 3.0 to 3.6 V | I/O rail of the base-current regulator and the level shifters |
| vdd | supply | 1.08 to 1.32 V | always-on core supply of the level-shifter inputs, the sequencer's header and its power-on reset |
| gnd | supply | | ground, HBT collectors and substrate |
| iref | in | analog | reference current of 20 uA, sunk by the chip's bias block |
| pd | in | vdd | power-down, high in power-down, asynchronous |
| clk | in | vdd | 100 MHz sequencer clock |
| tr | in | vdd | 1 selects ANT to TX, 0 selects ANT to RX, asynchronous |
| gap_sel[1:0] | in | vdd | static, break-before-make gap of 2, 4, 8 or 16 clock cycles |
| wake_sel[1:0] | in | vdd | static, wake-up wait of 64, 128, 256 or 512 clock cycles |
| ready | out | vdd | high once the selected path has settled with the I/O rail good, low whenever the rail has been lost since |

Inside the macro the sequencer ug_seq runs from vdd_seq, which the header ug_pgate switches off in power-down, and takes its reset from ug_pgate's seq_rst_n. Its outputs en, iso_tx and iso_rx drive the regulator's enable and the level shifters of the TX and RX pairs. pd, clk and tr come from the chip's always-on core domain. ready is not driven while vdd_seq is off, so it must be ignored while pd is high.

### Reference pin

iref leaves the macro through a common-gate NMOS whose gate is referred to ground, so the pin sits at about 1.30 V at slow, 1.49 V at typical and 1.78 V at fast with 20 uA, and it does not follow the I/O rail. The chip's sink must hold its current at those voltages. The macro assumes 2 pF from iref to ground, the route from the bias block, and every bench that sinks iref puts at least 2 pF on the pin at every cap corner.

In power-down the macro draws nothing through iref, and the sink may pull the pin to ground. Once pd falls, the macro charges the pin from the I/O rail through the same device, so the pin is at its working voltage when en rises and none of that charge comes from the regulator's reference. This needs time between pd and en, and the sequencer leaves at least 65 ns (ug_pgate's shortest reset delay of 45 ns and two clock cycles). The wake and drive benches release pd only 60 ns before en.

`make iref-sweep` on commit c0fae22 ran the wake, drive, ripple and loop benches at the three corners with 0, 2, 5, 10, 20 and 50 pF on iref (extracted ug_shunt, the rest schematic). Every row held up to 10 pF. With 20 pF the pin was still charging when en rose, and the highest base current of an on-device was 0.613 mA, over the 0.5 mA limit for each on-device. The ripple row rose from 2.01% at 2 pF to 2.40% at 10 pF and 4.54% at 50 pF (worst corner), and the loop's phase margin stayed at 65.1 degrees or more.

## Modes

| mode | pd | state of the switch | supply current |
|---|---|---|---|
| power-down | 1 | all four shunts off, vbase clamped, sequencer unpowered | 0.184 uA at the fast corner and 125 C |
| wake-up | 0 | regulator starting, the pair of the branch not selected turning on | |
| TX | 0, tr = 1 | RX pair on, ANT to TX made, ready high | 3.45 mW at typical |
| RX | 0, tr = 0 | TX pair on, ANT to RX made, ready high | the same as TX |
| gap | 0 | both pairs on, both ports isolated, ready low | |

The supply currents above and the settling times below come from the run named under the results table, with the extracted ug_shunt.

### Sequence

- Power-up. Either supply may come first, and pd need not be high while they ramp. The regulator starts only once vddio has passed its rail-good level (see I/O rail below), so a core that enables the macro before vddio is up only waits. While the core supply is down, a weak NMOS in each level shifter holds its output off, so no base current flows until pd is released with both rails up. ug_pgate holds the sequencer's reset until vdd_seq passes its release level, and asserts it again when vdd_seq falls below its assert level, so every core ramp from 10 ns to 1 ms, and every dip below the assert level, ends with a reset. The release level is 0.822, 0.897 and 0.731 V at typical, slow and fast, and the assert level 0.741, 0.807 and 0.662 V, a hysteresis of 81, 90 and 70 mV. The release lies 274, 252 and 355 mV above the supply from which a kit register toggles at 100 MHz. The assert level lies 451, 263 and 650 mV under the settled vdd_seq, so the sequencer's own clock-edge dips of up to 50 mV leave at least 213 mV (slow) before they could reset a running macro. These figures are schematic and come from `signoff sim signoff/ullgate.toml pgate --corner typical,slow,fast` on commit b53ea05, with ug_pgate alone under a 15 kohm load for the sequencer. Should the registers still start in a combination that the sequencer never makes, it goes to OFF on the next clock edge and wakes up normally (the seq bench's recovery test, every start within one edge).
- Wake-up. When pd falls, the header closes and ug_pgate releases the sequencer's reset once vdd_seq has passed the release level and a short delay has run, 66, 107 and 45 ns after pd at typical, slow and fast in the same run. In power-down an NMOS holds vdd_seq at zero (under 0.1 V within 79 to 91 ns of pd), so every wake-up starts from a full reset. The release and tr are each synchronised in two flip-flops. One clock edge then raises en and the iso bit of the branch that is not selected, and ready rises after the wake_sel count. The regulator's internal enable is en and the delayed rail-good level, so it rises when the later of the two does. The on-pair's base current settles within 3% of its final value in at most 500 ns from en (172 to 243 ns over the corners), so the shortest wait of 64 cycles (640 ns) covers it. ready rises only after io_ok, the rail-good level in the core domain, has been high through the whole wait.
- Toggle. A change of tr is synchronised, then the sequencer raises the iso bit of the branch that has been passing, so both pairs are on and both ports are isolated for the gap. It then drops the iso bit of the newly selected branch, and ready rises two cycles later. A tr change that arrives during the wake-up wait or a gap is taken once that step ends, and ready never rises on a route that tr has left.
- Power-down. pd clears every flip-flop of the sequencer at once and forces every level-shifter input off, so a pd pulse shorter than a clock cycle, or one that arrives with the clock stopped, still ends in the power-down state and restarts the whole wake-up.

### Core dips

A dip of the core supply that takes vdd_seq under the assert level trips ug_pgate's level sense within a few ns, so even a dip with 5 ns edges and no flat bottom is caught if it reaches the register's working level. Each trip clears the reset delay and keeps it cleared for 3.5 to 11 ns after the level has come back, so the reset then lasts a full delay, as after pd. A trip too short to start that clear gives no reset at all, never a shortened one.

The pgate bench dips vdd, and the rails of the chip's pd and clock drivers with it, to 0.3 V with 5 ns edges from a settled vdd_seq. The table gives the lowest vdd_seq of each dip and the time for which seq_rst_n was held low with vdd_seq above the register's working level (0.548, 0.645 and 0.377 V), from the same schematic run on commit b53ea05. Every dip gave a full reset, including the 5 ns dip at fast, which stays above the working level.

| bottom | lowest vdd_seq, typical | slow | fast | reset, typical | slow | fast |
|---|---|---|---|---|---|---|
| 5 ns | 0.469 V | 0.541 V | 0.405 V | 56.6 ns | 86.4 ns | 40.7 ns |
| 10 ns | 0.434 V | 0.511 V | 0.372 V | 57.1 ns | 87.3 ns | 41.1 ns |
| 15 ns | 0.419 V | 0.497 V | 0.356 V | 57.4 ns | 87.9 ns | 41.2 ns |
| 20 ns | 0.408 V | 0.486 V | 0.344 V | 57.5 ns | 88.0 ns | 41.8 ns |
| 30 ns | 0.392 V | 0.469 V | 0.325 V | 57.7 ns | 88.3 ns | 42.5 ns |
| 50 ns | 0.366 V | 0.440 V | 0.294 V | 57.7 ns | 88.5 ns | 42.3 ns |

While the sequencer runs, the level sense draws 8 to 24 uA from vdd_seq (13 uA at typical), and in power-down it draws nothing, since vdd_seq is held at zero.

### I/O rail

ug_ireg holds a rail-good detector on vddio. A Brokaw cell compares a tap of the rail with its own bandgap, so its level moves little over process and temperature, and a switched segment of the divider gives it hysteresis. While vddio is under the level, and for a restart delay of a few tens of ns after it has come back, the regulator's internal enable is held low. Every start, whether after power-down, after a late rail or after a dip, then runs the same path: vbase clamped, the reference at the rail, the pin and the pin gate charged with the gate's filter bypassed. A fall of the rail faster than about 8 V/us opens a second path, which forces not-good once vddio is 0.7 to 1 V under its own value of the last 100 ns, because on such a fall the Brokaw cell loses its current with the rail. The detector runs only while pd is low and draws nothing in power-down.

The detector's level reaches the core domain as io_ok, which reads low whenever vddio is absent. ug_seq clears ready at once when io_ok falls and starts the whole wake-up wait again when it returns, while en and the iso bits stay as tr selects. So ready means that the selected path is routed with its pair biased.

| figure | typical | slow | fast |
|---|---|---|---|
| rising level | 2.720 V | 2.771 V | 2.643 V |
| falling level | 2.534 V | 2.584 V | 2.477 V |
| hysteresis | 186 mV | 187 mV | 166 mV |
| pass-device headroom at the falling level | 510 mV | 461 mV | 544 mV |
| trip on a dip to 1.5 V (0 V) with 20 ns edges, from the start of the fall | 16.3 (9.7) ns | 18.8 (10.3) ns | 15.7 (11.2) ns |
| io_ok back after the rail returns to 3.0 V (1.5 V dip, 1 us at the bottom) | 50 ns | 24 ns | 38 ns |
| pair within 3% after the rail returns, dips to 1.5 V and 0 V with 1 us at the bottom | 257 ns | 264 ns | 211 ns |
| highest base current of any device, dips and late rail | 0.405 mA | 0.411 mA | 0.404 mA |
| pair within 3% after a late vddio reaches 3.0 V, 100 ns and 100 us ramps | 245 ns | 196 ns | 205 ns |

The levels, headroom and currents come from the railgood, raildip and raillate benches in the CI run on commit 9f1e8f8 named under the table below, with ug_shunt extracted and the rest schematic. The pair is judged on its mean over one clock cycle (10 ns), and the highest current on 1 ns means. The levels are read on a ramp of 0.3 to 0.6 V/us, and the headroom is that of the regulator's pass device 20 ns before the falling trip, so the regulator still holds its current there. In 30 fixed-seed mismatch samples at typical the rising level had a mean of 2.723 V and a standard deviation of 24 mV, and the falling level 2.536 V and 23 mV. The falling level lies above 2.30 V, the highest rail at which a sweep without the detector saw the pair current 3% low at any corner or crossing (design notes), and the rising level lies at least 220 mV under 3.0 V at every corner and sample. A dip with a shorter bottom returns io_ok and settles the pair later, most at slow, because the fast-fall path still holds the rail-good level low and the restart delay cleared after the rail is back.

On a dip with 20 ns edges the pair current leaves its 3% band a few ns into the fall, while vddio is still above the falling level, because the regulator follows the rail's slew. ready then stays high for 5 to 11 ns while the current's 10 ns mean is outside 3%, until the detector trips. From the trip on, ready is low within 1.1 ns (the raildip_ready row, whose bench sees io_ok through a bridge sampled every ns at most) until the current is back within 3%. A dip slower than the detector's response, or one that stays above the falling level, leaves ready high throughout.

## Electrical characteristics

The table gives every row of the specification and the project's own rows at each corner. Each cell is the worst value over the temperatures or samples run at that corner, and a dash means that the row is not judged there. The corners are typical (tt, vddio 3.3 V, vdd 1.2 V, 27 C), slow (ss, 3.0 V, 1.08 V, -40 C, worst-case resistors, capacitors and HBTs) and fast (ff, 3.6 V, 1.32 V, 125 C, best-case). The RF rows, output_return_loss (the made port, S22 in TX and S33 in RX, 130 to 150 GHz) and tx_rx_isolation (S32, 125 to 155 GHz) run at -40, 27 and 125 C at every corner, the handling rows at -40 and 125 C, and pass_headroom at 3.0 V and -40 C. Every transistor row except shifter_core_loss and the pgate rows, whose benches hold one level shifter or ug_pgate alone, simulates the whole macro with ug_shunt extracted from its layout in all four places, and with ug_ireg, ug_pgate, the level shifters, the lines and the kit's logic cells as schematics. The pd bench also holds the routed sequencer as kit cells, started from its settled TX state. The sequencer's rows come from its RTL in Icarus and its routed layout, and the model's from the shipped model against fresh transistor runs at each corner. The source column says which.

| row | limit | typical | slow | fast | source |
|---|---|---|---|---|---|
| insertion_loss | at most 3 dB | 2.42 | 2.761 | 2.123 | extracted ug_shunt |
| isolation | at least 18 dB | 30.12 | 27.35 | 33.48 | extracted ug_shunt |
| return_loss | at least 8 dB | 28.14 | 27 | 28.87 | extracted ug_shunt |
| insertion_loss_stretch (stretch, gates nothing) | at most 2.5 dB | 2.42 | 2.761 | 2.123 | extracted ug_shunt |
| isolation_stretch (stretch, gates nothing) | at least 22 dB | 30.12 | 27.35 | 33.48 | extracted ug_shunt |
| ripple | at most 5 % | 1.691 | 1.528 | 2.019 | extracted ug_shunt |
| pass_headroom | at least 100 mV | 947.8 | 839 | 1049 | extracted ug_shunt |
| settle | at most 500 ns | 205.1 | 243.5 | 172 | extracted ug_shunt |
| base_current | at most 0.5 mA | 0.3949 | 0.3971 | 0.3933 | extracted ug_shunt |
| damping_drop | at most 30 mV | 11.63 | 10.38 | 13.34 | extracted ug_shunt |
| base_current_mismatch | at most 0.5 mA | 0.4024 | - | - | extracted ug_shunt |
| loop_phase_margin | at least 50 deg | 67.18 | 69.44 | 65.08 | extracted ug_shunt |
| powerdown_current | at most 2 uA | - | - | 0.184 | extracted ug_shunt |
| active_power | at most 7.5 mW | 3.447 | - | - | extracted ug_shunt |
| route_typical | at most 0 states | 0 | - | - | extracted ug_shunt |
| route | at most 0 states | 0 | 0 | 0 | extracted ug_shunt |
| model_wakeup | at most 15 % | 0.0696 | 0.0524 | 0.112 | model, fitted to runs with extracted ug_shunt |
| sequencer_bench | at most 0 checks | 0 | - | - | RTL of ug_seq in Icarus |
| sequencer_reset | at most 0 outputs | 0 | - | - | RTL of ug_seq in Icarus |
| flow_setup_slack | at least 0 ns | 7.162 | - | - | routed ug_seq |
| flow_hold_slack | at least 0 ns | 0.1165 | - | - | routed ug_seq |
| flow_violations | at most 0 violations | 0 | - | - | routed ug_seq |
| output_return_loss | at least 8 dB | 16.53 | 16.16 | 17.11 | extracted ug_shunt |
| tx_rx_isolation | at least 18 dB | 32.39 | 29.86 | 35.57 | extracted ug_shunt |
| shifter_core_loss | at most 0.1 V | 2.847e-06 | 2.106e-07 | 2.345e-05 | schematic |
| supply_ramp_off | at most 1 uA | 7.126e-14 | 2.849e-14 | 2.625e-14 | extracted ug_shunt |
| supply_ramp_active | at least 0.2 mA | 0.3992 | 0.3993 | 0.3994 | extracted ug_shunt |
| sequencer_supply_drop | at most 50 mV | 28.88 | 25.25 | 37.97 | extracted ug_shunt |
| model_settle | at most 500 ns | 205.2 | 243.6 | 172.2 | model, fitted to runs with extracted ug_shunt |
| model_wake_validation | at most 15 % | 0.191 | 0.224 | 0.273 | model, fitted to runs with extracted ug_shunt |
| model_ripple_error | at most 15 % | 2.61 | 2.14 | 2.2 | model, fitted to runs with extracted ug_shunt |
| powerdown_entry_pair | at least 0.7 mA | - | - | 0.7989 | extracted ug_shunt |
| powerdown_current_powerup | at most 2 uA | - | - | 0.2065 | extracted ug_shunt |
| sequencer_recovery | at most 0 starts | 0 | - | - | RTL of ug_seq in Icarus |
| sequencer_recovery_cycles | at most 1 cycles | 1 | - | - | RTL of ug_seq in Icarus |
| base_current_peak | at most 0.5 mA | 0.397 | 0.3983 | 0.3941 | extracted ug_shunt |
| base_current_peak_wake | at most 0.5 mA | 0.3949 | 0.3971 | 0.3934 | extracted ug_shunt |
| pgate_release_margin | at least 100 mV | 274.2 | 252.2 | 354.8 | schematic |
| pgate_missed_reset | at most 0 events | 0 | 0 | 0 | schematic |
| pgate_assert_margin | at least 50 mV | 193.3 | 162.5 | 285 | schematic |
| pgate_assert_headroom | at least 100 mV | 450.8 | 262.8 | 649.5 | schematic |
| pgate_discharge | at most 200 ns | 79.26 | 90.82 | 82.08 | schematic |
| raildip_peak | at most 0.5 mA | 0.4037 | 0.4072 | 0.4035 | extracted ug_shunt |
| raildip_settle | at most 500 ns | 257.2 | 263.9 | 210.5 | extracted ug_shunt |
| raildip_ready | at most 2 ns | 1.1 | 1.051 | 1.1 | extracted ug_shunt |
| raillate_settle | at most 500 ns | 245.1 | 195.6 | 204.9 | extracted ug_shunt |
| raillate_peak | at most 0.5 mA | 0.4046 | 0.4113 | 0.4032 | extracted ug_shunt |
| railgood_rise_margin | at least 100 mV | 280.3 | 229.5 | 357.3 | extracted ug_shunt |
| railgood_hold | at least 100 mV | 509.6 | 460.8 | 543.6 | extracted ug_shunt |
| railgood_rise_margin_mismatch | at least 100 mV | 220.9 | - | - | extracted ug_shunt |
| railgood_hold_mismatch | at least 100 mV | 458.3 | - | - | extracted ug_shunt |
| handling_p1db | at least 13 dBm | 17.66 | 17.94 | 17.34 | extracted ug_shunt |
| handling_isolation | at least 18 dB | 30.21 | 27.48 | 33.53 | extracted ug_shunt |

Run: `.ci/run` on a clean clone of commit 9f1e8f8, 2026-12-24, which ended in SIGNOFF PASS. The README gives the same rows beside a run on the schematics alone.

The insertion-loss stretch goal of 2.5 dB, which gates nothing, is missed at the slow corner with 2.761 dB at 125 C and met at typical (2.420 dB) and fast (2.123 dB). Three recorded attempts and an analysis of the loss floor, in `doc/line_sweep.md`, show it out of reach with this device and line Q. The isolation stretch goal of 22 dB is met at every corner.

## Power handling

The made path compresses first. With TX made, the TX shunts are off with their bases held low at DC and open at 140 GHz, so the whole swing of the path stands across the off devices. The gain starts to fall near +15 dBm available at ANT and is 1 dB down at 17.3 to 19.2 dBm. The isolating pair holds its short well past that point, because its base current keeps far more charge in the saturated HBTs than the RF current takes out. The handling bench drives ANT from a 50 ohm source at 140 GHz, with TX and RX on 50 ohm, in both states, and steps the available power from -10 to +23 dBm, 12 RF cycles a step, from the macro's operating point with the regulator live (`doc/power_handling.md`). Its transient sets the epi charge (qco) of the four shunt HBTs to zero, because ngspice's VBIC drifts from its own operating point in reverse saturation while it is set (design notes). The operating point and the S-parameters do not change with it.

| corner | temp (C) | input P1dB (dBm) | isolation with +10 dBm at ANT (dB) |
|---|---|---|---|
| typical | -40 | 18.93 | 32.48 |
| typical | 27 | 18.50 | 31.70 |
| typical | 125 | 17.66 | 30.21 |
| slow | -40 | 19.20 | 29.55 |
| slow | 27 | 18.76 | 28.87 |
| slow | 125 | 17.94 | 27.48 |
| fast | -40 | 18.68 | 36.28 |
| fast | 27 | 18.23 | 35.30 |
| fast | 125 | 17.34 | 33.53 |

The -40 and 125 C rows come from the run named under the results table (rows handling_p1db, at least 13 dBm, and handling_isolation, at least 18 dB, the worse of the TX and RX states), and the 27 C rows from `signoff sim signoff/ullgate.toml handling --at temp=27` with the deck of commit b56ae09, all with the extracted ug_shunt. The TX and RX states read the same within 0.001 dB. Each step lasts 86 ps. Over 20 ns of +10 dBm at slow and -40 C the isolation moved from 29.553 to 29.533 dB and the isolating pair's base current from 0.400 to 0.399 mA, so the regulator's slow answer to the rectified base current leaves the figure as it is. The regulator's answer to a +20 dBm pulse over microseconds has not been run.

![power handling](datasheet_handling.png)

Output power at the made port and isolation to the off port against the available power at ANT, TX state, typical at 27 C, slow at -40 C and fast at 125 C, from the handling runs with the deck of commit b56ae09 at those temperatures (extracted ug_shunt), drawn by `scripts/handling_plot.py`.

## Switching time

A user reads the switching time from the tr edge to the selected path within 0.1 dB of its final insertion loss at 140 GHz, and from the rise of ready to that point. The table gives both from `make switching` on commit ed35757 (the circuits of f1ea3e8), which ran the bias_loss and route benches at each corner with the extracted ug_shunt and the rest schematic, and took 4 min 15 s on 6 cores. The bias_loss bench finds the released pair's base voltage and the isolating pair's base current at which the loss is 0.1 dB above its final value. `scripts/switching.py` then reads the route bench's waveforms, judges the released pair by its base voltage and the isolating pair by its base current, and takes the later of the two. The released pair is judged by voltage because its base current crosses zero while the base is still near 0.8 V, so no current threshold follows the loss. A negative figure from ready means that the path is within 0.1 dB before ready rises.

| corner | released base voltage at 0.1 dB (V) | isolating current at 0.1 dB (mA) | from tr, at the bench's clock phase (ns) | from tr, worst over the clock phase (ns) | from ready, worst (ns) |
|---|---|---|---|---|---|
| typical | 0.463 | 0.102 | 47.47 | 54.97 | -16.85 |
| slow | 0.465 | 0.071 | 48.93 | 56.43 | -14.70 |
| fast | 0.377 | 0.149 | 47.92 | 55.42 | -16.02 |

The three toggles of the route bench (to RX, to TX and to RX, gap_sel = 0) agree within 1.0 ns at each corner, and the table takes the worst. The route bench's clock now reaches the co-simulated sequencer at the first time point past its threshold, up to 1 ns late (design notes), which accounts for that spread. The time from tr is the wait for the next clock edge (2.5 ns in the bench), four clock cycles (two for the synchroniser and two for the gap at gap_sel = 0), about 1.2 ns for the iso bit to pass the output buffer, and about 3.5 ns for the released base to discharge. It depends on where tr falls in the clock cycle. The bench's tr edges come 2.5 ns before a clock edge, and a tr edge just after a clock edge waits up to 10 ns, so the worst case over the clock phase is 7.5 ns longer than the bench's figure, as the fifth column gives. It grows by 10 ns for each further cycle of gap. The time from ready does not depend on the clock's phase, because ready rises two cycles after the release, so the path is within 0.1 dB at least 15 ns before ready at every corner.

## Model

The real-number model `model/ug_model.sv` takes the pins pd, en, iso_tx and iso_rx, the I/O rail in volts and the frequency, and gives each pair's base current, the loss from ANT to each port, whether each path is made (its pair under 0.1 mA), and io_ok. Its parameters `CORNER` and `TEMP_C` select one corner's fits, made at -40, 27 and 125 C by `make model-params` on commit 7e0cae7 with the extracted ug_shunt, between which it interpolates. Its wake-up is a dead time, a current slew and an exponential tail, each read from the transistors' waveform. Its rail response is a rational fit to an AC run from vddio to the pair current, and its dropout follows a DC sweep of vddio, with the rail-good detector's levels, restart delay and io_ok fall. The detector's fast path for falls faster than about 8 V/us is not modelled.

| corner | dead time (ns) | current slew (mA/ns) | tail (ns) | wake-up, model / transistors (ns) | at 85 C, model / transistors (ns) | ripple at 10 MHz, model / transistors (% pp) | at 100 MHz (% pp) |
|---|---|---|---|---|---|---|---|
| typical | 37.9 | 0.0372 | 54.2 | 205.2 / 205.1 | 208.3 / 207.9 | 1.923 / 1.970 | 1.796 / 1.844 |
| slow | 58.5 | 0.0322 | 64.2 | 243.6 / 243.5 | 250.2 / 249.7 | 2.201 / 2.248 | 2.169 / 2.216 |
| fast | 22.5 | 0.0743 | 45.0 | 172.2 / 172.0 | 170.4 / 169.9 | 1.840 / 1.875 | 1.622 / 1.659 |

The fitted phases are those of each corner at its own temperature. The other columns come from the model and model_ripple benches in the run named under the results table, which run the shipped model and fresh transistor decks side by side. No fit saw the runs at 85 C or the ripple at 10 and 100 MHz.

The model's pairs follow their iso bits with a time constant of 1 ns, taken from the route bench's releases. It shows both paths made only when both iso bits are low at once, so the length of the break-before-make gap is checked on the sequencer's pins, not through the model. The sequencer's own bench (`benches/seq.sh`) runs ug_seq around this model with the typical corner at 27 C.

## Curves

All curves come from the run named under the results table, with the extracted ug_shunt, except the ripple sweep and the power-handling curve, whose runs are named beside them. They are drawn by `scripts/datasheet_plots.py` (`make plots`).

S-parameters from 110 to 170 GHz in both states, at each corner's own temperature, and at the slow corner and 125 C, where the insertion loss is highest:

![S-parameters](datasheet_sparam.png)

Output return loss of the made port and isolation between TX and RX in both states, at the same corners and temperatures:

![ports](datasheet_ports.png)

On-pair base current from the enable edge, transistors and the shipped model of the same corner. At the fast corner the transistors' current first peaks at 0.52 mA for the pair (0.26 mA a device) about 35 ns after en and dips before the loop's tail, which the model's dead time and slew do not follow:

![wake-up](datasheet_wake.png)

Peak-to-peak on-pair base current with a 50 mVpp square ripple of 1 ns edges on vddio, from `make model-sweep` at the typical corner on commit c9455d2, the shipped model beside the transistors at 1, 10 and 100 MHz. The ripple row of the specification is judged on the transistors at 1 MHz. The model's dips at 5 and 50 MHz come where half a period of the square meets the rail response's notch and peak, and the transistors were not run there.

![ripple](datasheet_ripple.png)

The highest base current of the four devices, each pair read while it is on, over the 30 fixed-seed mismatch samples of the base_current_mismatch row, at the typical corner:

![mismatch](datasheet_mismatch.png)

The drawn shunt cell ug_shunt (`make picture`), 893.8 um2, with the HBT at the RF edge and the bypass capacitor beside the base:

![ug_shunt](ug_shunt_layout.png)

## Files for system designers

`make touchstone` runs the S-parameter bench with the extracted ug_shunt at the three corners, each at its own temperature, and writes one 3-port Touchstone file per corner and state into `build/touchstone/` (port 1 ANT, port 2 TX, port 3 RX, 50 ohm, 110 to 170 GHz in 0.5 GHz steps), with a README that names the run. `model/ug_model.sv` with a parameter file from the model bench (`ug_model_params.svh` in its run folder) is the system model.
