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

The figures below come from the CI run named under the table, a whole `signoff run signoff/ullgate.toml` on a clean clone. Every figure is from the schematic, because the core is not drawn or extracted yet and the real-number model is not built yet. Each cell gives the worst value over the temperatures or samples run at that corner, and a dash means that the row is not judged at that corner. The table is written by `scripts/results_table.py` from that run's `spec/values.csv`.

| row | limit | typical | slow | fast | source |
|---|---|---|---|---|---|
| insertion_loss | at most 3 dB | 2.294 | 2.637 | 1.998 | schematic |
| isolation | at least 18 dB | 30.06 | 27.32 | 33.42 | schematic |
| return_loss | at least 8 dB | 26.02 | 25.08 | 26.1 | schematic |
| insertion_loss_stretch (stretch, gates nothing) | at most 2.5 dB | 2.294 | 2.637 | 1.998 | schematic |
| isolation_stretch (stretch, gates nothing) | at least 22 dB | 30.06 | 27.32 | 33.42 | schematic |
| ripple | at most 5 % | 1.672 | 1.68 | 1.693 | schematic |
| pass_headroom | at least 100 mV | 944 | 831.7 | 1047 | schematic |
| settle | at most 500 ns | 182.2 | 223.8 | 142.8 | schematic |
| base_current | at most 0.5 mA | 0.4001 | 0.4 | 0.4003 | schematic |
| damping_drop | at most 30 mV | 11.78 | 10.46 | 13.58 | schematic |
| base_current_mismatch | at most 0.5 mA | 0.4068 | - | - | schematic |
| loop_phase_margin | at least 50 deg | 67.16 | 69.44 | 64.99 | schematic |
| powerdown_current | at most 2 uA | - | - | 0.1006 | schematic |
| active_power | at most 7.5 mW | 3.053 | - | - | schematic |
| route_typical | at most 0 states | 0 | - | - | schematic |
| route | at most 0 states | 0 | 0 | 0 | schematic |
| model_wakeup | at most 15 % | - | - | - | not built |
| sequencer_bench | at most 0 checks | - | - | - | not built |
| sequencer_reset | at most 0 outputs | - | - | - | not built |
| flow_setup_slack | at least 0 ns | - | - | - | not built |
| flow_hold_slack | at least 0 ns | - | - | - | not built |
| flow_violations | at most 0 violations | - | - | - | not built |
| shifter_core_loss | at most 0.1 V | 4.213e-08 | 2.27e-08 | 7.847e-08 | schematic |
| supply_ramp_off | at most 1 uA | 1.949e-13 | 1.844e-13 | 1.317e-13 | schematic |
| supply_ramp_active | at least 0.2 mA | 0.4006 | 0.4004 | 0.4008 | schematic |

Run: `.ci/run` on a clean clone of commit 4430e1b, 2026-12-22, schematic.

In the same run the route bench printed the lowest base current of the isolating pair in each toggle, which is the margin of the break-before-make gap against the 0.1 mA at which both paths count as made. It was 0.171 to 0.173 mA at typical, 0.164 to 0.170 mA at slow and 0.184 to 0.187 mA at fast.

Every row that is built meets its limit. The insertion-loss stretch goal, which gates nothing, is missed at the slow corner and 125 C. The verdict of that run is SIGNOFF OPEN. The rows and parts that are not met or not built yet are listed with their reasons in `signoff/pending`, which CI prints.

## Blocks

| block | file | contents |
|---|---|---|
| ug_tline | spice/ug_tline.spice | lumped ladder of one line, Q of 20 at 140 GHz |
| ug_ls | spice/ug_ls.spice | core-domain NOR of the control and pd, sg13_hv latch to vddio, weak hold-off NMOS, core-loss clamp |
| ug_shunt | spice/ug_shunt.spice | one npn13G2 (inverted), PMOS switch from vbase, NMOS pull-down, ug_ls, damping resistor, MIM bypass |
| ug_ireg | spice/ug_ireg.spice | two-stage base-current regulator, vbase reservoir, enable shifter, power-down clamps |
| ug_pgate | spice/ug_pgate.spice | sg13_hv header for vdd_seq, decoupling, reset released about 50 ns after vdd_seq |
| ug_top | spice/ug_top.spice | the macro of the diagram, included by every bench |
| ug_seq | rtl/ug_seq.sv | T/R sequencer |

The benches are in `benches/`, one for each row group of the specification, plus `ls_supply` (ug_ls losing its core supply) and `supply` (both rails ramped in both orders, and each rail lost from the TX state). Design failures met on the way, with their causes and fixes, are in `doc/design_notes.md`. The findings of the design review and the bench that covers each are in `doc/design_review.rst`, and the line-impedance sweep is in `doc/line_sweep.md`.

## Running

The project needs these tools on the path:

- `signoff`, the sign-off command of this machine, which judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing stands in `signoff/pending`.
- ngspice with d_cosim, Icarus Verilog, GNU make and Python 3 with venv.
- The IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`).

Two commands work on a fresh machine:

| command | does |
|---|---|
| `make sim` | the headline S-parameters at the typical corner (insertion loss, isolation and return loss), with Touchstone files of both states under `build/sparam/` |
| `make test` | the project's own tests, then `signoff run signoff/ullgate.toml` whole. This is the CI command, called by `.ci/run` |

`make` builds a virtual environment under `build/venv` from `requirements.txt` and the Icarus image of the sequencer for the route bench.

On 8 cores that CI run took 817 s, of which the signoff run took 776 s. The longest bench is route at the slow corner with 730 s, because every gap is resolved in steps of about 6 ps.
