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

RESULTS_TABLE

The verdict of that run is SIGNOFF OPEN. The rows and parts that are not met or not built yet are listed with their reasons in `signoff/pending`, which CI prints.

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
| `make sim` | the headline S-parameters at the typical corner (insertion loss, isolation and return loss), with Touchstone files of both states under `build/` |
| `make test` | the project's own tests, then `signoff run signoff/ullgate.toml` whole. This is the CI command, called by `.ci/run` |

`make` builds a virtual environment under `build/venv` from `requirements.txt` and the Icarus image of the sequencer for the route bench. WALL_TIMES
