# Ullgate

Ullgate is a D-band transmit/receive switch macro for a 140 GHz imaging radar in IHP SG13G2. The antenna port ANT feeds a TX branch and an RX branch. Each branch is a quarter-wave double-shunt line with two npn13G2 shunt devices in the inverted connection, so a branch is broken by turning its pair on (the on-pair a quarter wave from ANT looks open there) and made by turning it off. A base-current regulator on the 3.3 V I/O rail feeds the on-pair, sg13_hv drivers and level shifters switch each base, and a SystemVerilog sequencer on a switched branch of the 1.2 V core supply orders the states with a break-before-make gap.

```
              TL1t (lambda/4)          TL2t (lambda/4)
  ANT ---+---------------------- At ------------------- Bt ---- TX
         |                       |                      |
         |                   Q1 ug_shunt            Q2 ug_shunt
         |                       |                      |
         +---------------------- Ar ------------------- Br ---- RX
              TL1r               |      TL2r            |
                             Q3 ug_shunt            Q4 ug_shunt

  every shunt node: TL3 shorted stub to ground
  every base: TL5 quarter-wave stub, MIM bypass, damping resistor, driver

  VDDIO --- ug_ireg --- vbase (10 pF reservoir) --> PMOS switch of each ug_shunt
  IREF  ----'   ^ en
  VDD ----- ug_pgate --- vdd_seq, seq_rst_n --> ug_seq --- en, iso_tx, iso_rx
  PD  -----'  and every level-shifter input
```

## Results

The figures below come from the CI run named under the table, a whole `signoff run signoff/ullgate.toml` on a clean clone. Every transistor bench of the macro simulates the shunt cell ug_shunt from its extracted layout (the layout key of `signoff/ullgate.toml`, Magic extraction with wiring capacitance), in all four places. ug_ireg, ug_pgate, the level shifters, the lines and the kit's logic cells are schematic in every run, the pd bench holds the routed sequencer as kit cells, and shifter_core_loss's bench holds no shunt, so that row is schematic. The model's rows come from the model fitted at each corner to runs with the extracted cell, and the sequencer's rows from its RTL in Icarus and its routed layout. The source column says which. The last three columns give the same rows from a run on the schematics alone, `signoff sim signoff/ullgate.toml ls_supply sparam loop ripple wake drive pd power route supply model --schematic -j 6` on commit d6c8be7, so that the cost of the layout can be read row by row (the seq and flow benches do not depend on it). Each cell gives the worst value over the temperatures or samples run at that corner, and a dash means that the row is not judged at that corner. The table is written by `scripts/results_table.py` from the two runs' `spec/values.csv`.

| row | limit | typical | slow | fast | source | schematic, typical | schematic, slow | schematic, fast |
|---|---|---|---|---|---|---|---|---|
| insertion_loss | at most 3 dB | 2.378 | 2.722 | 2.08 | extracted ug_shunt | 2.312 | 2.647 | 2.017 |
| isolation | at least 18 dB | 30.11 | 27.34 | 33.47 | extracted ug_shunt | 30.01 | 27.28 | 33.34 |
| return_loss | at least 8 dB | 26.64 | 25.69 | 26.79 | extracted ug_shunt | 24.69 | 25.77 | 23.42 |
| insertion_loss_stretch (stretch, gates nothing) | at most 2.5 dB | 2.378 | 2.722 | 2.08 | extracted ug_shunt | 2.312 | 2.647 | 2.017 |
| isolation_stretch (stretch, gates nothing) | at least 22 dB | 30.11 | 27.34 | 33.47 | extracted ug_shunt | 30.01 | 27.28 | 33.34 |
| ripple | at most 5 % | 1.633 | 1.644 | 1.654 | extracted ug_shunt | 1.671 | 1.68 | 1.691 |
| pass_headroom | at least 100 mV | 943.9 | 831.6 | 1047 | extracted ug_shunt | 943.9 | 831.6 | 1047 |
| settle | at most 500 ns | 182.4 | 224.2 | 142.9 | extracted ug_shunt | 182.4 | 224.2 | 142.9 |
| base_current | at most 0.5 mA | 0.4001 | 0.4 | 0.4003 | extracted ug_shunt | 0.4001 | 0.4 | 0.4003 |
| damping_drop | at most 30 mV | 11.78 | 10.46 | 13.58 | extracted ug_shunt | 11.78 | 10.46 | 13.58 |
| base_current_mismatch | at most 0.5 mA | 0.408 | - | - | extracted ug_shunt | 0.4119 | - | - |
| loop_phase_margin | at least 50 deg | 67.16 | 69.44 | 64.99 | extracted ug_shunt | 67.16 | 69.44 | 64.99 |
| powerdown_current | at most 2 uA | - | - | 0.1149 | extracted ug_shunt | - | - | 0.1149 |
| active_power | at most 7.5 mW | 3.055 | - | - | extracted ug_shunt | 3.055 | - | - |
| route_typical | at most 0 states | 0 | - | - | extracted ug_shunt | 0 | - | - |
| route | at most 0 states | 0 | 0 | 0 | extracted ug_shunt | 0 | 0 | 0 |
| model_wakeup | at most 15 % | 0.0839 | 0.0738 | 0.239 | model, fitted to runs with extracted ug_shunt | 0.0831 | 0.073 | 0.235 |
| sequencer_bench | at most 0 checks | 0 | - | - | RTL of ug_seq in Icarus | - | - | - |
| sequencer_reset | at most 0 outputs | 0 | - | - | RTL of ug_seq in Icarus | - | - | - |
| flow_setup_slack | at least 0 ns | 7.212 | - | - | routed ug_seq | - | - | - |
| flow_hold_slack | at least 0 ns | 0.1184 | - | - | routed ug_seq | - | - | - |
| flow_violations | at most 0 violations | 0 | - | - | routed ug_seq | - | - | - |
| shifter_core_loss | at most 0.1 V | 2.77e-08 | 7.442e-09 | 7.092e-08 | schematic | 2.77e-08 | 7.442e-09 | 7.092e-08 |
| supply_ramp_off | at most 1 uA | 6.433e-14 | 3.266e-14 | 3.891e-14 | extracted ug_shunt | 1.173e-13 | 5.372e-14 | 5.654e-14 |
| supply_ramp_active | at least 0.2 mA | 0.4006 | 0.4004 | 0.4008 | extracted ug_shunt | 0.4006 | 0.4004 | 0.4008 |
| sequencer_supply_drop | at most 50 mV | 27.61 | 23.9 | 36.35 | extracted ug_shunt | 27.57 | 23.89 | 36.17 |
| model_settle | at most 500 ns | 182.6 | 224.4 | 143.3 | model, fitted to runs with extracted ug_shunt | 182.6 | 224.4 | 143.3 |
| powerdown_entry_pair | at least 0.7 mA | - | - | 0.8016 | extracted ug_shunt | - | - | 0.8016 |

Run: `.ci/run` on a clean clone of commit d6c8be7, 2026-12-23, with an empty HOME, beside the schematic run above on the same commit. Both configurations ended in SIGNOFF PASS, and every planted fault failed its check. The commits after d6c8be7 raise the pd bench's time limit to 90 minutes, and change docs and plots.

The layout costs 0.063 to 0.075 dB of insertion loss (2.722 against 2.647 dB at slow and 125 C), from the emitter's 4.9 fF to ground. Isolation moves by under 0.15 dB. Return loss is 2.0 to 3.4 dB higher with the extracted cell at typical and fast and 0.08 dB lower at slow. The rows that the cell's DC behaviour sets (base current, damping drop, loop margin, settling) do not move.

In the same CI run the route bench printed, for each toggle, the lowest base current of the isolating pair in the gap, which is the margin of the break-before-make gap against the 0.1 mA at which both paths count as made: 0.178 to 0.186 mA at typical, 0.171 to 0.181 mA at slow and 0.183 to 0.187 mA at fast. The pair released at the end of the gap was under 1 uA of base current (1 ns means) 5 ns after its release at typical and fast and 6 ns at slow, 13.8 ns or more before ready rose. The pd bench read 0.80 mA on the RX pair before pd was asserted from TX, 0.1146 uA after power-up into power-down and 0.1149 uA 3 us after pd from TX.

Every row meets its limit. The insertion-loss stretch goal, which gates nothing, is missed at the slow corner with 2.722 dB at 125 C, and is met at typical (2.378 dB) and fast (2.080 dB). Three recorded attempts (less emitter capacitance in the layout, a retune of the line impedances on the extracted cell, and a smaller shunt device) and an analysis of the loss floor are in `doc/line_sweep.md`, and they show 2.5 dB out of reach at slow with this device and line Q. `signoff/pending`, which CI prints, is empty.

### Mismatch

The base_current_mismatch row runs the drive bench at the typical corner with 30 fixed-seed mismatch samples. Each sample gives the higher base current of the two on-devices. In the CI run above, with the extracted cell, those 30 values had a mean of 0.4018 mA, a standard deviation of 3.0 uA (0.74%) and a worst of 0.4080 mA. In the schematic run they had a mean of 0.4025 mA, a standard deviation of 3.2 uA and a worst of 0.4119 mA. The sample decks of both runs read the kit's mismatch libraries (mos_tt_mismatch for both MOS families, res_typ_mismatch, cap_typ_mismatch and hbt_typ_mismatch), in which every instance of a kit device draws its own mismatch unless it sets mm_ok=0, and no instance in the project does. So every MOS device (threshold, mobility, width and length), every rppd, rsil and rhigh resistor (sheet resistance, width and length), every MIM capacitor (area) and every npn13G2 (emitter area) carries mismatch in that run, the regulator's sense resistor, its 40-unit reference string and the error amplifier's input pair among them. This was read from the decks and the kit's libraries. No run here has turned mismatch off device by device.

### Drawn cell

ug_shunt is drawn by `layout/ug_shunt.py` and described in `doc/ug_shunt_layout.md`. In the same CI run, `signoff run signoff/ug_shunt.toml` ended in SIGNOFF PASS: no DRC violation, an LVS match of 5 devices and 6 ports, an area of 893.8 um2, and the cell's damping_drop row met on the extracted cell (at most 21.5 mV at slow and 125 C against 30 mV).

### Planted faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and each failed its check in the same CI run.

| fault | slip | fails |
|---|---|---|
| bypass_return_open | the bypass capacitor's ground return cut in the drawn cell | LVS of ug_shunt |
| miller_cap_width | the regulator's Miller capacitor drawn at a tenth of its area | loop_phase_margin |
| reference_cap_size | the regulator's reference capacitor drawn at four times its area, which slows the wake-up tail fourfold and moves the model's wake-up time | model_settle (the model's wake-up, at most 500 ns), and settle as reference_cap_size_settle |
| gap_count_short | ug_seq's gap counter loaded one cycle short | sequencer_bench |

With the patch applied to a copy of commit 2bbcbbd, `signoff sim signoff/ullgate.toml model` gave a model wake-up of 628, 693 and 548 ns at typical, slow and fast, against the transistors' 657, 741 and 559 ns, so the model still tracks the slower circuit within 6.4%. gap_count_short on a copy of commit 035ea3f failed 11 of the seq bench's 95 checks.

## Model

`model/ug_model.sv` is a real-number SystemVerilog model of the macro. It carries the on-pair's base current from the enable edge, its response to the I/O rail, and the loss from ANT to each port in each state, from 110 to 170 GHz in 5 GHz steps. Its wake-up has three phases, each read from the transistors' waveform. Nothing flows for a dead time, while the bias starts, the pass gate falls to its threshold and vbase and the bypasses charge. The current then rises at the rate that the pass gate's slew sets, until the loop takes over and brings in the rest exponentially. The tail's time constant is that of the regulator's reference node (design notes). A rail step moves the current at once by a fast sensitivity, which decays to a slow one with its own time constant. The isolating pair's current moves the loss of the made path by a fitted slope, so the model also gives the insertion-loss ripple. The pairs follow their iso bits with the 1 ns time constant of the route bench's releases, so the model shows both paths made only when both iso bits are low. The length of the gap is checked on the sequencer's pins instead.

`model/fit.py` fits these parameters at one corner. The model bench (`model/bench.py`, a command bench) runs the wake, ripple and S-parameter decks through the corner's header and netlist, fits the model, runs it in Icarus with `model/ug_model_tb.sv`, and prints the model's wake-up time against the transistors' settle_ns from the same run. The fit never reads settle_ns. `model/ug_model_params.svh` holds the typical corner's parameters for the sequencer bench and is written by `make model-params`.

In the CI run above the model bench printed a wake-up of 182.6, 224.4 and 143.3 ns at typical, slow and fast against the transistors' 182.4, 224.2 and 142.9 ns, and a ripple of 1.616, 1.626 and 1.637% against 1.633, 1.644 and 1.654%. The datasheet tabulates its fitted phases. `make model-sweep` on commit be3ed62 gave 1.616% from 100 kHz to 1 MHz, falling to 0.93% at 100 MHz, beside 1.633% from the transistors at 1 MHz.

## Sequencer

ug_seq is a state machine of five states (OFF, WAKE, STEADY, GAP and MAKE) whose outputs en, iso_tx, iso_rx and ready come straight from flip-flops. The outputs are decoded from the next state and the selected branch, so after every clock edge they agree with the state register. The flip-flops on vdd_seq can power up holding any value when no reset comes from ug_pgate (case R10 of the design review), so every combination that the machine never makes goes to OFF on the next edge, and a normal wake-up follows. The reachable combinations are these:

| state | en | iso bit of the selected branch | iso bit of the other branch | ready | count |
|---|---|---|---|---|---|
| OFF | low | low | low | low | any |
| WAKE, MAKE | high | low | high | low | any |
| GAP | high | high | high | low | any |
| STEADY | high | low | high | high | zero |

State codes 5 to 7 are never reachable. A count left over in STEADY would hold off a tr change while ready is high, but a long count in the other states only stretches a step with ready low. The state register carries the Yosys attribute fsm_encoding "none", because synthesis otherwise recodes it to one-hot, and the unused codes of the layout would then be ones that the RTL never names. Note that a power-up straight into a reachable combination is taken as it stands, because nothing in the registers tells it from a running machine. A power-up into STEADY with en high holds ready high while the regulator starts, and only the reset of ug_pgate covers that case.

`benches/seq.sh` (the seq bench, a command bench with no corners) runs three Icarus testbenches. `benches/seq_tb.sv` drives ug_seq at 100 MHz around the real-number model with the typical corner's parameters and makes 95 checks: break-before-make on every toggle in both directions at every gap setting (on the pins, the outgoing iso bit high for exactly the gap before the incoming one falls, and in the model, the two paths never made at once after the first ready), a wake-up that follows pd from a settled state, a 3 ns pd pulse, pd with the clock stopped and then restarted, tr changed during the wake-up wait and during a gap, and every wake setting, each with the model's base current within 3% when ready rises. A failed check prints its trace and is counted in seq.failures. `benches/seq_reset_tb.sv` holds rst_n low, pd high and both, with the clock running and stopped, and counts every output left unknown in seq.unknown_outputs. The bench found the ready pulse of case R9 of the design review, which was fixed in ug_seq.

`benches/seq_recovery_tb.sv` is the reset test with no reset. rst_n is high and pd low from time zero, every register of ug_seq is forced to a start value and released, and the clock then runs. 256 instances hold every combination of the state code, en, iso_tx, iso_rx, ready and the selected bit. In each batch they share one value of the counter (0, 1, 2, 15, 16, 256 or 511), of each synchroniser (all four values) and of the pins. Every combination runs for 8 edges with tr at both values and both select pins at 0 and then at 3. The long runs start with the run synchroniser high and the tr synchroniser holding the other branch, with wake_sel at 0 and gap_sel at both extremes, and go on until every instance has held ready on the route that tr selects for 20 edges, or for at most 640 edges. That makes 121,856 starts. A start is consistent when its outputs are those of the table above for its state, whatever its count. It counts as unrecovered when

- it is not consistent after at most one edge, which is the bound of the test,
- it later leaves the consistent states or makes both paths (en high with both iso bits low),
- ready is high on a route that tr does not select from the third edge on, or within 64 edges (the shortest wake-up) of a sample with en low,
- or a long run ends without ready on the selected route.

seq.recovery_cycles is the largest number of edges that a start took to become consistent, and seq.unrecovered_starts the count of unrecovered starts. The first failures are printed. The test takes about 35 s on one core, most of it in the first edges of the short runs.

`flow/run.sh` (the flow bench) puts ug_seq through the stock OpenROAD flow at 100 MHz, with the timing repaired at the slow and fast Liberty corners together. It then times the routed design with its parasitics at each of those corners alone with a 5% derate, counts the router's DRC and antenna violations, and writes the routed netlist as a SPICE subcircuit of kit cells with `scripts/routed_spice.py`. The bench fails when that subcircuit differs from the committed `spice/ug_seq_routed.spice`, which the pd bench simulates in place of the sequencer. The flow takes about 80 to 110 s on 2 cores.

In the same CI run the seq bench gave 0 failures of 95 checks and 0 unknown outputs, and the flow a worst setup slack of 7.212 ns, a worst hold slack of 0.118 ns and no violation. That run predates the recovery from unreachable states. The figures of the present ug_seq are these:

| figure | value | run |
|---|---|---|
| seq.failures | 0 of 95 checks | `signoff sim signoff/ullgate.toml seq flow -j 2` on commit 0ee6ce1 |
| seq.unknown_outputs | 0 | same run |
| seq.recovery_cycles | 1 edge | same run |
| seq.unrecovered_starts | 0 of 121,856 | same run |
| flow.setup_slack_ns | 7.172 ns (slow corner) | same run |
| flow.hold_slack_ns | 0.123 ns (fast corner) | same run |
| flow.violations | 0 | same run |
| route.misrouted | 0 states | `signoff sim signoff/ullgate.toml route --corner typical -j 2` on commit 0ee6ce1, extracted ug_shunt, co-simulated RTL |

In that route run the lowest isolating-pair current in the gaps was 0.178 to 0.186 mA, and the released pair was under 1 uA (1 ns means) 5 ns after its release, 14.9 ns before ready rose. The routed subcircuit now holds 181 kit cells, 21 of them flip-flops, against 151 before. The pd bench, which simulates these cells as transistors, has not been run with the new subcircuit. The same recovery test on the RTL of commit 3931749, with its states written as plain codes so that they could be forced, left 110,032 of the 121,856 starts unrecovered (design notes).

## Blocks

| block | file | contents |
|---|---|---|
| ug_tline | spice/ug_tline.spice | lumped ladder of one line, Q of 20 at 140 GHz |
| ug_ls | spice/ug_ls.spice | core-domain NOR of the control and pd, sg13_hv latch to vddio, weak hold-off NMOS, core-loss clamp; one for each shunt, placed in ug_top |
| ug_shunt | spice/ug_shunt.spice, layout/ug_shunt.py | the drawn cell: one npn13G2 (inverted, Nx=10), sg13_hv PMOS switch from vbase, sg13_hv NMOS pull-down, rsil damping resistor, cap_rfcmim bypass |
| ug_ireg | spice/ug_ireg.spice | two-stage base-current regulator, vbase reservoir, enable shifter, power-down clamps |
| ug_pgate | spice/ug_pgate.spice | sg13_hv header for vdd_seq, decoupling, reset released about 50 ns after vdd_seq |
| ug_top | spice/ug_top.spice | the macro of the diagram, included by every bench |
| ug_seq | rtl/ug_seq.sv | T/R sequencer |
| ug_seq_routed | spice/ug_seq_routed.spice, flow/ | the sequencer after the OpenROAD flow, in kit cells on vdd_seq, generated by `scripts/routed_spice.py` and simulated in the pd bench |
| ug_model | model/ug_model.sv, model/fit.py | real-number model of the macro and its fit to one corner's transistor runs |

The benches are in `benches/`, one for each row group of the specification, plus `ls_supply` (ug_ls losing its core supply), `supply` (both rails ramped in both orders, and each rail lost from the TX state) and `bias_loss` (the insertion loss against the base bias of both pairs, for the switching time). The model bench is `model/bench.py`, the sequencer's bench `benches/seq.sh` and the flow `flow/run.sh`. The datasheet is `doc/datasheet.md`. Design failures met on the way, with their causes and fixes, are in `doc/design_notes.md`. The findings of the design review and the bench that covers each are in `doc/design_review.rst`, the line-impedance sweep is in `doc/line_sweep.md`, the drawn cell in `doc/ug_shunt_layout.md`, and the runs at the crossings of the specification's ranges in `doc/crossings.md`.

## Running

The project needs these tools on the path:

- `signoff`, the sign-off command of this machine, which judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing stands in `signoff/pending`.
- ngspice with d_cosim, Icarus Verilog, GNU make and Python 3 with venv.
- OpenROAD, Yosys and the OpenROAD flow scripts under `FLOW_HOME` (default `/opt/orfs/flow`), for the sequencer's layout.
- The IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`).

These commands work on a fresh machine:

| command | does |
|---|---|
| `make sim` | the headline S-parameters at the typical corner (insertion loss, isolation and return loss), with Touchstone files of both states under `build/sparam/` |
| `make layout` | draws ug_shunt with `layout/ug_shunt.py` into `build/gds/ug_shunt.gds`, which every macro bench then simulates extracted |
| `make picture` | renders that layout to `doc/ug_shunt_layout.png` |
| `make flow` | the sequencer through the stock OpenROAD flow into `build/flow/`, printing its worst setup and hold slack at the slow and fast corners and its routing and antenna violations, the flow bench of `signoff/ullgate.toml` |
| `make test` | the project's own tests, then `signoff run` whole on each configuration in `signoff/` (ug_shunt, then ullgate). This is the CI command, called by `.ci/run` |
| `make crossings` | outside CI: the short benches at the crossings of the specification's ranges, recorded in `doc/crossings.md` |
| `make model-sweep` | outside CI: the I/O-rail ripple from 100 kHz to 100 MHz through the model fitted at the typical corner, beside the transistors at 1 MHz, into `build/model-sweep/ripple_sweep.csv` |
| `make model-params` | rewrites `model/ug_model_params.svh`, the typical corner's model parameters that the sequencer bench uses |
| `make switching` | outside CI: the switching time at the three corners, from the bias_loss and route benches, into `build/switching/table.md` |
| `make touchstone` | Touchstone files of the extracted macro at the three corners, both states, into `build/touchstone/` |
| `make plots` | the datasheet's curves from a whole signoff run (`RUN`, default `build/signoff/ullgate`) and the model sweep |

`make` builds a virtual environment under `build/venv` from `requirements.txt` and the Icarus image of the sequencer for the route bench. The layout script needs the klayout Python module in `PYTHON_EXE` (default `python3`), which `.ci/run` installs when it is missing.

On 8 cores the CI run named under the results table took 58 min 14 s from a clean clone with an empty HOME, over the 30 minutes that we aim at. Its signoff run of the macro took 3310 s in the spec group and 100 s for the faults. The pd bench at fast, with the 163 cells of the routed sequencer as transistors and its step held to 200 ps, ran for 54.5 minutes of that (design notes), against 6 minutes with the stand-in registers before, and every other run had finished within about 12 minutes.
