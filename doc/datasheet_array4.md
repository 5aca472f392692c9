# Ullgate array datasheet

Ullgate array (ug_array4) is a four-element phased-array front end built from four Ullgate switches on one base-current regulator. Each element is the single macro's RF part (ug_switch: the lines, four ug_shunt and their level shifters), so each element's RF figures are the single macro's. One reference and one error amplifier hold a master leg at 0.8 mA, and each element has a leg of its own, a pass device and sense resistor matched to the master's, on the master's pass gate. No leg senses the sum, so an element turned off or on leaves the others' current where it was. The rail-good detector, the sequencer's supply header and its reset are the single macro's. A sequencer ug_seq4 runs all four elements from one tr, one pd and one wake-up, with a static enable for each element.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| ant0 to ant3 | RF | 50 ohm | antenna port of each element |
| tx0 to tx3 | RF | 50 ohm | transmit port of each element |
| rx0 to rx3 | RF | 50 ohm | receive port of each element |
| elem_en[3:0] | in | vdd | static, 1 enables the element; synchronised in two flip-flops |
| vddio, vdd, gnd, iref, pd, clk, tr, gap_sel[1:0], wake_sel[1:0] | | | as on the single macro |
| ready | out | vdd | high once every enabled element is routed as tr selects and settled with the I/O rail good |

## Modes and element enable

A disabled element has both pairs off and its vbase pulled low, so it draws no base current, and both of its paths are made. Its regulator leg keeps its 0.8 mA and steers it into a dump resistor, so the current drawn from vddio and the master's loop do not change when an element is enabled or disabled.

- Enabling an element while routed. Its leg and the iso bit of its unselected branch rise on the same clock edge, ready falls on that edge, and the wake-up wait starts again. ready rises after the wait with every enabled element within 3%, so a radar controller never transmits through an element that is still coming up.
- Disabling an element while routed. Its pins fall together and ready stays high, unless no element is left enabled, in which case ready stays low.
- Toggles, power-down, power-up and supply faults run as on the single macro, for all enabled elements at once.

## Regulator

ug_ireg4 instantiates ug_ireg as the master, whose loop holds its own pass device at 0.8 mA into a replica of one on-pair (two ug_shunt cells behind a copy of the leg switch), so the master's pass device sits at an element leg's drain voltage at every corner. ug_ireg's pass gate leaves it on its last port. Each element leg has the master's pass device (200/0.5 um) and 625 ohm sense resistor, whole-width instances because the kit draws mismatch for each instance, and sees the shared gate through about 200 kohm with 0.49 pF to the rail. The filter keeps the four gates out of the loop, which lost 17 degrees of phase margin with the gates wired straight to the shared gate. Every leg has its own 11.6 pF reservoir on vbaseN. The master and the four legs draw 5 x 0.8 mA from vddio whether or not an element is enabled. The rail-good detector, io_ok and the restart path are ug_ireg's.

## Electrical characteristics

The table gives every row of `array/ug_array4.toml` at each corner, from the run named under it. The corners are the single macro's. Every transistor bench simulates ug_array4 whole, with ug_shunt extracted from its layout in all sixteen places and every other block schematic. array_pd also holds the routed ug_seq4 as kit cells behind the header. The sequencer's rows come from its RTL in Icarus, one real-number model standing for each element, and from its routed layout.

| row | limit | typical | slow | fast | source |
|---|---|---|---|---|---|
| array_base_current | at most 0.5 mA | 0.3948 | 0.3971 | 0.3933 | extracted ug_shunt |
| array_base_current_peak | at most 0.5 mA | 0.3948 | 0.3971 | 0.3933 | extracted ug_shunt |
| array_base_current_states | at most 0.5 mA | 0.3999 | 0.3996 | 0.4003 | extracted ug_shunt |
| array_base_current_mismatch | at most 0.5 mA | - | - | - | not run in this run |
| array_settle | at most 500 ns | 272.3 | 347.5 | 208 | extracted ug_shunt |
| array_ripple | at most 5 % | - | - | - | not run in this run |
| array_pass_headroom | at least 100 mV | - | - | - | not run in this run |
| array_loop_phase_margin | at least 50 deg | 64.47 | 66.74 | 62.71 | extracted ug_shunt |
| array_toggle_static | at most 1 % | 0.0005066 | 0.005893 | 7.628e-05 | extracted ug_shunt |
| array_toggle_peak | at most 5 % | 0.533 | 0.4656 | 1.061 | extracted ug_shunt |
| array_toggle_settle | at most 500 ns | 0 | 0 | 0 | extracted ug_shunt |
| array_disabled_current | at most 1 uA | 0.001469 | 0.001287 | 0.001507 | extracted ug_shunt |
| array_raildip_peak | at most 0.5 mA | 0.4027 | 0.4046 | 0.4021 | extracted ug_shunt |
| array_powerdown_current | at most 2 uA | - | - | 0.5484 | extracted ug_shunt |
| array_active_power | at most 15 mW | 13.89 | - | - | extracted ug_shunt |
| array_insertion_loss | at most 3 dB | 2.42 | 2.761 | 2.123 | extracted ug_shunt |
| array_isolation | at least 18 dB | 30.12 | 27.35 | 33.48 | extracted ug_shunt |
| array_return_loss | at least 8 dB | 28.14 | 27 | 28.87 | extracted ug_shunt |
| array_sequencer_bench | at most 0 checks | - | - | - | not run in this run |
| array_sequencer_reset | at most 0 outputs | - | - | - | not run in this run |
| array_flow_setup_slack | at least 0 ns | - | - | - | not run in this run |
| array_flow_hold_slack | at least 0 ns | - | - | - | not run in this run |
| array_flow_violations | at most 0 violations | - | - | - | not run in this run |

Run: `signoff sim array/ug_array4.toml array_drive array_loop array_sparam array_pd array_raildip array_match --samples 0 -j 2` on commit 99f9848, with ug_array4 whole, ug_shunt extracted in all sixteen places and every other block schematic (array_pd with the routed ug_seq4). The rows marked not run in this run come from other runs: array_ripple read 3.46, 3.67 and 3.22% peak-to-peak with at least 1210, 805 and 1595 mV of pass-device headroom at typical, slow and fast (runs of the deck on commit 7b783db, whose blocks were instantiated directly rather than through ug_array4); the seq4 bench made 861 checks with no failure and its reset test left no output unknown, and the flow closed ug_seq4 with 7.047 ns of setup slack, 0.113 ns of hold slack and no violation (commit 87ecf1b); the mismatch row's 30 samples of array_match ran in the CI run on commit d8250a8, where two samples found no operating point, so the row failed there (design notes). A 30-sample run of array_drive at typical on commit 7b783db (seed 1) read a worst device of 0.4036 mA, a mean of 0.3947 mA and a sigma of 3.7 uA over the 240 on-devices, a sigma of 0.61% on an element's pair current, and an element-to-element spread within one sample of 0.78% on average and 1.14% at worst.

## Element-to-element spread

The element-to-element spread comes from the 30-sample run of array_drive named above: within one sample the pair currents of the four elements differ by 0.78% on average and 1.14% at worst, against a sigma of 0.61% on one element's pair current. The spread of insertion loss and transmission phase that this gives has not been run.

## Open items

- vbaseN is pulled low only while its element is disabled or pd is high. While en is low, or the rail-good detector holds the regulator off, the legs carry no current because the shared gate is at vddio, but vbaseN is not clamped, because ug_ireg's internal enable is not a port.
- The array has no route bench with ug_seq4 in d_cosim yet. Break-before-make on all four elements is checked on ug_seq4's pins by its own bench, and each element is the single macro's ug_switch, whose route bench judges the analog side.
- The rail-dip bench of the array holds the sequencer's outputs as in the TX state and judges the peak base current only. ready through a dip is judged on the single macro.
- Matching rests on a common-centroid layout of the master's and the legs' pass devices and sense resistors, which is not drawn.
- The spread of insertion loss and transmission phase between elements that the current spread gives has not been run.
