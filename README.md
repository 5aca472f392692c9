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
  IREF  ----'   ^ en     rail-good detector --> io_ok --> ug_seq
  VDD ----- ug_pgate --- vdd_seq, seq_rst_n --> ug_seq --- en, iso_tx, iso_rx
  PD  -----'  and every level-shifter input
```

A second macro, ug_array4, is a four-element phased-array front end: four copies of the switch's RF part (ug_switch) on one base-current regulator with a leg for each element, and a sequencer for all four with a static enable for each element. Its datasheet is `doc/datasheet_array4.md`, and its results are under Array macro below.

```
  ant0 tx0 rx0     ant1 tx1 rx1     ant2 tx2 rx2     ant3 tx3 rx3
  [ug_switch]      [ug_switch]      [ug_switch]      [ug_switch]      lines, four ug_shunt, four ug_ls each
       ^ vbase0         ^ vbase1         ^ vbase2         ^ vbase3
       +--------- ug_ireg4: ug_ireg as master, four legs on its pass gate, each with its own sense resistor
  VDD -- ug_pgate -- vdd_seq -- ug_seq4 (one tr, elem_en[3:0]) -- en, elem_on[3:0], iso_tx[3:0], iso_rx[3:0]
```

## Results

The figures below come from the CI run named under the table, a whole `signoff run signoff/ullgate.toml` on a clean clone. Every transistor bench of the macro simulates the shunt cell ug_shunt from its extracted layout (the layout key of `signoff/ullgate.toml`, Magic extraction with wiring capacitance), in all four places. ug_ireg, ug_pgate, the level shifters, the lines and the kit's logic cells are schematic in every run. The pd bench holds the routed sequencer as kit cells, started from its settled TX state. shifter_core_loss's and the pgate rows' benches hold no shunt, so those rows are schematic. The raildip and raillate benches hold ug_seq's RTL in d_cosim, as the route bench does. The handling bench sets the epi charge of the four shunt HBTs to zero for its transient (design notes). The output_return_loss and tx_rx_isolation rows come from the same S-parameter runs as the specification's RF rows, and the handling rows from a 140 GHz large-signal staircase (`doc/power_handling.md`). The model's rows compare the shipped model, fitted outside CI to runs with the extracted cell, with fresh transistor runs of the same benches in each run (the schematic columns compare it with schematic transistor runs), and the sequencer's rows from its RTL in Icarus and its routed layout. The source column says which. The last three columns give the same rows from a run on the schematics alone, `signoff sim signoff/ullgate.toml ls_supply sparam loop ripple wake drive pd pd_powerup power route supply model model_ripple handling pgate raildip raillate railgood --schematic -j 3` on the same commit, so that the cost of the layout can be read row by row (the seq and flow benches do not depend on it). Each cell gives the worst value over the temperatures or samples run at that corner, and a dash means that the row is not judged at that corner. The table is written by `scripts/results_table.py` from the two runs' `spec/values.csv`.

| row | limit | typical | slow | fast | source | schematic, typical | schematic, slow | schematic, fast |
|---|---|---|---|---|---|---|---|---|
| insertion_loss | at most 3 dB | 2.42 | 2.761 | 2.123 | extracted ug_shunt | 2.354 | 2.689 | 2.059 |
| isolation | at least 18 dB | 30.12 | 27.35 | 33.48 | extracted ug_shunt | 30 | 27.27 | 33.33 |
| return_loss | at least 8 dB | 28.14 | 27 | 28.87 | extracted ug_shunt | 23.95 | 24.84 | 22.91 |
| insertion_loss_stretch (stretch, gates nothing) | at most 2.5 dB | 2.42 | 2.761 | 2.123 | extracted ug_shunt | 2.354 | 2.689 | 2.059 |
| isolation_stretch (stretch, gates nothing) | at least 22 dB | 30.12 | 27.35 | 33.48 | extracted ug_shunt | 30 | 27.27 | 33.33 |
| ripple | at most 5 % | 1.691 | 1.528 | 2.019 | extracted ug_shunt | 1.691 | 1.564 | 2.021 |
| pass_headroom | at least 100 mV | 947.8 | 839 | 1049 | extracted ug_shunt | 947.8 | 839 | 1049 |
| settle | at most 500 ns | 205.1 | 243.5 | 172 | extracted ug_shunt | 205.1 | 243.5 | 172 |
| base_current | at most 0.5 mA | 0.3949 | 0.3971 | 0.3933 | extracted ug_shunt | 0.3949 | 0.3971 | 0.3933 |
| damping_drop | at most 30 mV | 11.63 | 10.38 | 13.34 | extracted ug_shunt | 11.63 | 10.38 | 13.34 |
| base_current_mismatch | at most 0.5 mA | 0.4024 | - | - | extracted ug_shunt | 0.4039 | - | - |
| loop_phase_margin | at least 50 deg | 67.18 | 69.44 | 65.08 | extracted ug_shunt | 67.18 | 69.44 | 65.09 |
| powerdown_current | at most 2 uA | - | - | 0.184 | extracted ug_shunt | - | - | - |
| active_power | at most 7.5 mW | 3.447 | - | - | extracted ug_shunt | 3.447 | - | - |
| route_typical | at most 0 states | 0 | - | - | extracted ug_shunt | 0 | - | - |
| route | at most 0 states | 0 | 0 | 0 | extracted ug_shunt | 0 | 0 | 0 |
| model_wakeup | at most 15 % | 0.0696 | 0.0524 | 0.112 | model, fitted to runs with extracted ug_shunt | 0.0603 | 0.0466 | 0.1 |
| sequencer_bench | at most 0 checks | 0 | - | - | RTL of ug_seq in Icarus | - | - | - |
| sequencer_reset | at most 0 outputs | 0 | - | - | RTL of ug_seq in Icarus | - | - | - |
| flow_setup_slack | at least 0 ns | 7.162 | - | - | routed ug_seq | - | - | - |
| flow_hold_slack | at least 0 ns | 0.1165 | - | - | routed ug_seq | - | - | - |
| flow_violations | at most 0 violations | 0 | - | - | routed ug_seq | - | - | - |
| output_return_loss | at least 8 dB | 16.53 | 16.16 | 17.11 | extracted ug_shunt | 16.97 | 16.78 | 17 |
| tx_rx_isolation | at least 18 dB | 32.39 | 29.86 | 35.57 | extracted ug_shunt | 32.39 | 29.88 | 35.55 |
| shifter_core_loss | at most 0.1 V | 2.847e-06 | 2.106e-07 | 2.345e-05 | schematic | 2.847e-06 | 2.106e-07 | 2.345e-05 |
| supply_ramp_off | at most 1 uA | 7.126e-14 | 2.849e-14 | 2.625e-14 | extracted ug_shunt | 1e-13 | 6.199e-14 | 4.874e-14 |
| supply_ramp_active | at least 0.2 mA | 0.3992 | 0.3993 | 0.3994 | extracted ug_shunt | 0.3992 | 0.3993 | 0.3994 |
| sequencer_supply_drop | at most 50 mV | 28.88 | 25.25 | 37.97 | extracted ug_shunt | 28.84 | 25.25 | 37.97 |
| model_settle | at most 500 ns | 205.2 | 243.6 | 172.2 | model, fitted to runs with extracted ug_shunt | 205.2 | 243.6 | 172.2 |
| model_wake_validation | at most 15 % | 0.191 | 0.224 | 0.273 | model, fitted to runs with extracted ug_shunt | 0.182 | 0.216 | 0.26 |
| model_ripple_error | at most 15 % | 2.61 | 2.14 | 2.2 | model, fitted to runs with extracted ug_shunt | 1.05 | 0.654 | 0.763 |
| powerdown_entry_pair | at least 0.7 mA | - | - | 0.7989 | extracted ug_shunt | - | - | - |
| powerdown_current_powerup | at most 2 uA | - | - | 0.2065 | extracted ug_shunt | - | - | 0.2065 |
| sequencer_recovery | at most 0 starts | 0 | - | - | RTL of ug_seq in Icarus | - | - | - |
| sequencer_recovery_cycles | at most 1 cycles | 1 | - | - | RTL of ug_seq in Icarus | - | - | - |
| base_current_peak | at most 0.5 mA | 0.397 | 0.3983 | 0.3941 | extracted ug_shunt | 0.3963 | 0.4007 | 0.394 |
| base_current_peak_wake | at most 0.5 mA | 0.3949 | 0.3971 | 0.3934 | extracted ug_shunt | 0.3949 | 0.3971 | 0.3933 |
| pgate_release_margin | at least 100 mV | 274.2 | 252.2 | 354.8 | schematic | 274.2 | 252.2 | 354.8 |
| pgate_missed_reset | at most 0 events | 0 | 0 | 0 | schematic | 0 | 0 | 0 |
| pgate_assert_margin | at least 50 mV | 193.3 | 162.5 | 285 | schematic | 193.3 | 162.5 | 285 |
| pgate_assert_headroom | at least 100 mV | 450.8 | 262.8 | 649.5 | schematic | 450.8 | 262.8 | 649.5 |
| pgate_discharge | at most 200 ns | 79.26 | 90.82 | 82.08 | schematic | 79.26 | 90.82 | 82.08 |
| raildip_peak | at most 0.5 mA | 0.4037 | 0.4072 | 0.4035 | extracted ug_shunt | 0.4036 | 0.409 | 0.4034 |
| raildip_settle | at most 500 ns | 257.2 | 263.9 | 210.5 | extracted ug_shunt | 257.3 | 263.9 | 210.5 |
| raildip_ready | at most 2 ns | 1.1 | 1.051 | 1.1 | extracted ug_shunt | 1.102 | 1.1 | 1.1 |
| raillate_settle | at most 500 ns | 245.1 | 195.6 | 204.9 | extracted ug_shunt | 245.2 | 195.7 | 204.9 |
| raillate_peak | at most 0.5 mA | 0.4046 | 0.4113 | 0.4032 | extracted ug_shunt | 0.4064 | 0.4139 | 0.4018 |
| railgood_rise_margin | at least 100 mV | 280.3 | 229.5 | 357.3 | extracted ug_shunt | 280.3 | 229.5 | 357.3 |
| railgood_hold | at least 100 mV | 509.6 | 460.8 | 543.6 | extracted ug_shunt | 509.6 | 460.8 | 543.7 |
| railgood_rise_margin_mismatch | at least 100 mV | 220.9 | - | - | extracted ug_shunt | 220.9 | - | - |
| railgood_hold_mismatch | at least 100 mV | 458.3 | - | - | extracted ug_shunt | 459.2 | - | - |
| handling_p1db | at least 13 dBm | 17.66 | 17.94 | 17.34 | extracted ug_shunt | 17.7 | 18.02 | 17.33 |
| handling_isolation | at least 18 dB | 30.21 | 27.48 | 33.53 | extracted ug_shunt | 30.21 | 27.45 | 33.59 |

Run: `.ci/run` on a clean clone of commit 9f1e8f8, 2026-12-24, with an empty HOME, beside the schematic run above on the same commit. Both configurations ended in SIGNOFF PASS, and every planted fault failed its check. A later `.ci/run` on a clean clone of commit 99f9848, after ug_switch, ug_ireg's pass-gate port and the array's blocks had landed, ended in SIGNOFF PASS for both configurations with every planted fault failing its check, and gave the same figure in every row of this table. In the schematic run the pd bench at fast stopped at 62 ns, as pd rose, with "timestep too small" in a shunt HBT of the schematic cell, so powerdown_current and powerdown_entry_pair have no schematic figure. The same bench with the extracted cell ran through in CI. No change was made for the schematic run.

The layout costs 0.064 to 0.072 dB of insertion loss (2.761 against 2.689 dB at slow and 125 C), from the emitter's 4.9 fF to ground. Isolation moves by under 0.15 dB, and return loss is 2.2 to 6.0 dB higher with the extracted cell. The rows that the cell's DC behaviour sets (base current, damping drop, loop margin, settling) do not move. The ripple bench now wakes the macro from zero before its read (design notes), and the ripple at slow reads 1.564% on the schematic against 1.528% extracted. The spike of a few ns that each rising rail edge sets off since the reference-pin repair is still there. No run here has shown which device sets its height.

In the same CI run the route bench printed, for each toggle, the lowest base current of the isolating pair in the gap, which is the margin of the break-before-make gap against the 0.1 mA at which both paths count as made: 0.199 mA at typical, 0.188 to 0.189 mA at slow and 0.195 mA at fast. The pair released at the end of the gap was under 1 uA of base current (1 ns means) 5 ns after its release at typical and fast and 6 ns at slow, 13.1 ns or more before ready rose. The pd bench read 0.7989 mA on the RX pair over the five clock cycles before pd was asserted from TX, with ready and en high, and 0.184 uA 0.4 to 0.5 us after pd. The pd_powerup bench read 0.207 uA after power-up into power-down. The rail-good detector draws nothing in power-down, and the macro's power-down current rose from 0.179 to 0.184 uA with it and with ug_pgate's faster level sense. Active power at typical rose from 3.232 to 3.447 mW, about 0.2 mW of it the detector.

The supply-fault benches read the following in the same run (datasheet, I/O rail). On dips of vddio to 1.5 V and to 0 V the highest base current of any device was 0.407 mA, the pair was within 3% 211 to 264 ns after the rail had returned after a 1 us bottom, and ready was high for at most 1.1 ns between the detector's trip and the current's return. With vddio ramped from zero after the core had enabled the macro, the pair was within 3% 196 to 245 ns after vddio reached 3.0 V, and ready was never high while the current was outside 3%. The rail-good level rises at 2.643 to 2.771 V and falls at 2.477 to 2.584 V over the corners, and in 30 mismatch samples at typical the rising level had a standard deviation of 24 mV.

Every row meets its limit. The insertion-loss stretch goal, which gates nothing, is missed at the slow corner with 2.761 dB at 125 C, and is met at typical (2.420 dB) and fast (2.123 dB). It rose by 0.04 dB when TL3 and TL5 went to 90 ohm, which can be drawn on TopMetal2 and loses 0.23 dB less once each line's Q follows its width (`doc/line_sweep.md`). Three recorded attempts (less emitter capacitance in the layout, a retune of the line impedances on the extracted cell, and a smaller shunt device) and an analysis of the loss floor, in the same note, show 2.5 dB out of reach at slow with this device and line Q. `signoff/pending`, which CI prints, is empty.

### Mismatch

The base_current_mismatch row runs the drive bench at the typical corner with 30 fixed-seed mismatch samples. Each sample gives the highest base current of the four devices, each pair read while it is on. In the CI run above, with the extracted cell, the higher current of all four devices over both states had a mean of 0.3982 mA over the 30 samples, a standard deviation of 2.6 uA (0.65%) and a worst of 0.4024 mA. In the schematic run they had a mean of 0.3986 mA, a standard deviation of 2.8 uA and a worst of 0.4039 mA. The railgood rows run the same 30 samples: the rising level of the rail-good detector stayed at least 221 mV under 3.0 V, and the pass device had at least 458 mV of headroom at the falling level. Since case R14 of the design review each sample reads both pairs, the RX pair in TX and the TX pair in RX. The sample decks of both runs read the kit's mismatch libraries (mos_tt_mismatch for both MOS families, res_typ_mismatch, cap_typ_mismatch and hbt_typ_mismatch), in which every instance of a kit device draws its own mismatch unless it sets mm_ok=0, and no instance in the project does. So every MOS device (threshold, mobility, width and length), every rppd, rsil and rhigh resistor (sheet resistance, width and length), every MIM capacitor (area) and every npn13G2 (emitter area) carries mismatch in that run, the regulator's sense resistor, its 40-unit reference string and the error amplifier's input pair among them. This was read from the decks and the kit's libraries. No run here has turned mismatch off device by device.

### Drawn cell

ug_shunt is drawn by `layout/ug_shunt.py` and described in `doc/ug_shunt_layout.md`. In the same CI run, `signoff run signoff/ug_shunt.toml` ended in SIGNOFF PASS: no DRC violation, an LVS match of 5 devices and 6 ports, an area of 893.8 um2, and the cell's damping_drop row met on the extracted cell (at most 21.5 mV at slow and 125 C against 30 mV).

### Planted faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and each failed its check in the same CI run.

| fault | slip | fails |
|---|---|---|
| bypass_return_open | the bypass capacitor's ground return cut in the drawn cell | LVS of ug_shunt |
| miller_cap_width | the regulator's Miller capacitor drawn at a tenth of its area | loop_phase_margin |
| reference_cap_size | the regulator's reference capacitor drawn at four times its area, which slows the wake-up tail fourfold, so the transistors no longer follow the shipped model | model_wake_validation (the shipped model against a transistor wake-up at 85 C, at most 15%), and settle as reference_cap_size_settle |
| gap_count_short | ug_seq's gap counter loaded one cycle short | sequencer_bench |
| restart_delay_cut | the rail-good detector's restart-delay capacitor drawn at a hundredth of its area, so the regulator restarts before its pin gate has recovered from a collapse | raildip_settle |

In that CI run reference_cap_size took the transistors' wake-up at 85 C to 668.0, 751.9 and 564.9 ns at typical, slow and fast, against the shipped model's 208.3, 250.2 and 170.4 ns, an error of 66.7 to 69.8%. miller_cap_width read -5.9 to 0.3 degrees of phase margin over the three corners, gap_count_short failed the seq bench, and restart_delay_cut left the pair at 0.62, 0.76 and 0.61 mA at typical, slow and fast at the end of the rail-dip bench, 1.1 us after the rail had come back from 0 V, against 0.80 mA before the dip.

## Array macro

ug_array4 holds four ug_switch elements, ug_ireg4 and ug_pgate, and ug_seq4 sequences them (blocks below, `doc/datasheet_array4.md`). Its configuration, `array/ug_array4.toml` with its own limits file, holds the array's own rows. It is not in CI yet. With it in signoff/, the CI run on commit d8250a8 took 23 min 15 s and 147 core-minutes, over the 20-minute aim, and its mismatch row failed because two of its 30 samples found no operating point (design notes). Every other array row and both of the array's planted faults passed in that run. On commit 99f9848 the same 30 samples took 12.1 core-minutes, and one of them still found no operating point. The figures below come from a run of its transistor benches on commit 99f9848.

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

| fault | slip | fails |
|---|---|---|
| leg_resistor_half | the sense resistor of element 1's leg in ug_ireg4 drawn at half its length | array_base_current_states (0.630 mA at typical on a copy) |
| elem_en_toggle | ug_seq4's element gating dropped from iso_rx | array_sequencer_bench (291 failed checks on a copy) |

## Model

`model/ug_model.sv` is a real-number SystemVerilog model of the macro. It carries the on-pair's base current from the enable edge, its response to the I/O rail, the rail's dropout and the rail-good detector, and the loss from ANT to each port in each state, from 110 to 170 GHz in 5 GHz steps. Its parameters `CORNER` (typical, slow or fast) and `TEMP_C` select a corner's fits at -40, 27 and 125 C, between which it interpolates linearly.

- The wake-up has three phases, each read from the transistors' waveform. Nothing flows for a dead time, while the bias starts, the pass gate falls to its threshold and vbase and the bypasses charge. The current then rises at the rate that the pass gate's slew sets, until the loop brings in the rest with the time constant of the regulator's reference node (design notes).
- The rail response is a rational fit of 7 to 9 poles to an AC run from vddio to the on-pair current (`benches/rail_ac.sp`), stepped every 0.05 ns. Its fast poles carry the spike that each rail edge sets off through the level shifters' outb node (design notes).
- The rail is a required input, and a value that is not finite stops the simulation. The current follows a DC sweep of vddio from 3.6 V down to 0.6 V (`benches/rail_dc.sp`). The model holds the regulator off while its copy of the rail-good detector reads not-good, with the levels, hysteresis, restart delay and io_ok fall read by `benches/rail_levels.sp`, and gives io_ok as an output. A rail at 0 V leaves both paths made. The detector's fast path for falls faster than about 8 V/us is not modelled, so on a fast dip the model's io_ok falls at the level rather than 10 to 19 ns after the fall begins.
- The isolating pair's current moves the loss of the made path by a fitted slope. The pairs follow their iso bits with the 1 ns time constant of the route bench's releases, so the model shows both paths made only when both iso bits are low. The length of the gap is checked on the sequencer's pins instead.

`make model-params` runs the fit bench (`model/bench.py fit`) at each corner and temperature, outside CI, and `model/fit.py` writes `model/ug_model_params.svh` from those runs. The model bench in CI fits nothing. It runs the transistors' wake bench at the corner and at 85 C, and `benches/ripple_freq.sp` at 10 and 100 MHz, and holds the shipped model against them in Icarus with `model/ug_model_tb.sv`. No fit has seen the wake-up at 85 C, which the model interpolates between its fits at 27 and 125 C. The sequencer bench uses the typical corner at 27 C.

In the CI run above the model bench read a wake-up of 205.2, 243.6 and 172.2 ns at typical, slow and fast against the transistors' 205.1, 243.5 and 172.0 ns, and at 85 C, which no fit saw, 208.3, 250.2 and 170.4 ns against 207.9, 249.7 and 169.9 ns (model_wake_validation, at most 0.27%). The model_ripple bench read 1.923, 2.201 and 1.840% at 10 MHz against the transistors' 1.970, 2.248 and 1.875%, and 1.796, 2.169 and 1.622% at 100 MHz against 1.844, 2.216 and 1.659% (model_ripple_error, at most 2.61%). `make model-sweep` at the typical corner on commit c9455d2 gave 1.704% at 100 kHz and 1.691% at 1 MHz, where the transistors read 1.691%. The model dips to 1.48% at 5 MHz and 1.49% at 50 MHz, where half a period of the square meets the rail response's notch and peak, and the transistors were not run there.

## Sequencer

ug_seq is a state machine of six states (OFF, WAKE, STEADY, GAP, GAP_WAKE and MAKE) whose outputs en, iso_tx, iso_rx and ready come straight from flip-flops. It runs on vdd_seq from the 100 MHz clock.

| port | direction | function |
|---|---|---|
| clk | input | 100 MHz clock |
| rst_n | input | reset from ug_pgate, low clears every register |
| pd | input | power-down, high clears every register |
| io_ok | input | rail-good of vddio from the detector in ug_ireg, 0 whenever vddio is absent |
| tr | input | route, 1 selects ANT to TX |
| gap_sel | input | break-before-make gap of 2, 4, 8 or 16 cycles |
| wake_sel | input | wake-up wait of 64, 128, 256 or 512 cycles |
| en | output | enable of ug_ireg |
| iso_tx, iso_rx | output | isolate the TX or RX branch by turning its pair on |
| ready | output | the route that tr selects is made and its base current settled |

After pd or rst_n is released, en rises on the third edge together with the iso bit of the branch that tr leaves out, and ready follows after the wake-up wait. A tr change is taken three edges after it arrives. Both iso bits are then high for the gap, the incoming branch is released, and ready rises two cycles after the release (MAKE). A change that arrives during a wait or a gap is taken when that step ends.

The outputs are decoded from the next state and the selected branch, so after every clock edge they agree with the state register. The flip-flops on vdd_seq can power up holding any value when no reset comes from ug_pgate (case R10 of the design review), so every combination that the machine never makes goes to OFF on the next edge, and a normal wake-up follows. The reachable combinations are these:

| state | en | iso bit of the selected branch | iso bit of the other branch | ready | count |
|---|---|---|---|---|---|
| OFF | low | low | low | low | any |
| WAKE, MAKE | high | low | high | low | any |
| GAP, GAP_WAKE | high | high | high | low | any |
| STEADY | high | low | high | high, or low while io_good is low | zero |

State codes 6 and 7 are never reachable. A count left over in STEADY would hold off a tr change while ready is high, but a long count in the other states only stretches a step with ready low. The state register carries the Yosys attribute fsm_encoding "none", because synthesis otherwise recodes it to one-hot, and the unused codes of the layout would then be ones that the RTL never names. Note that a power-up straight into a reachable combination is taken as it stands, because nothing in the registers tells it from a running machine. A power-up into STEADY with en high holds ready high while the regulator starts, and only the reset of ug_pgate covers that case.

### Loss of the I/O rail

The rail-good detector in ug_ireg holds the regulator's internal enable low while vddio is under its level and for a restart delay after it returns. In the raildip bench io_ok came back 24 to 50 ns after the rail had returned to 3.0 V after a 1 us bottom. Its good signal reaches vdd_seq as io_ok. ug_seq takes io_ok in through a two-flop synchroniser whose second stage is io_good. io_ok low clears both stages and the ready flip-flop asynchronously, so ready falls within gate delays of io_ok, and a loss shorter than a clock cycle is still seen. When io_ok returns, only the first stage has a high input, so the release needs no timing and the flow takes io_ok as a false path.

We keep en high through a loss, because the regulator's restart is gated inside ug_ireg. While io_good is low, WAKE, MAKE and STEADY go to WAKE with the count reloaded to the wake-up wait. ready therefore rises only after io_ok has been high through the whole wait, exactly the wait plus the synchroniser's 2 edges after io_ok returns. A tr change is still taken at once while io_good is low, with its whole gap, so the iso bits keep following tr with break-before-make.

A gap always runs out its count. A gap in which io_good is low at any edge becomes GAP_WAKE, which has the outputs of GAP and ends in WAKE with the count reloaded instead of in MAKE. Without it, a loss that ended inside a gap would be followed by MAKE and by ready two cycles after the release, while the regulator was still restarting. STEADY with ready low lasts from the fall of io_ok to the next edge. It is reachable only while io_good is low. With io_good high it goes to OFF, because ready would otherwise rise again on the next edge without a wait.

### Benches

`benches/seq.sh` (the seq bench, a command bench with no corners) runs three Icarus testbenches. `benches/seq_tb.sv` drives ug_seq at 100 MHz around the real-number model of the typical corner at 27 C and makes 141 checks. The model sees en only while io_ok is high, as the regulator does. The cases with io_ok high are these:

- break-before-make on every toggle in both directions at every gap setting, on the pins (the outgoing iso bit high for exactly the gap before the incoming one falls) and in the model (the two paths never made at once after the first ready),
- a wake-up that follows pd from a settled state, a 3 ns pd pulse, and pd with the clock stopped and then restarted,
- tr changed during the wake-up wait and during a gap,
- every wake setting, each with the model's base current within 3% when ready rises.

The io_ok cases run at wake_sel 1 and gap_sel 3:

- io_ok low through a wake-up and raised long after en,
- io_ok lost in STEADY for 20 cycles,
- a 3 ns glitch of io_ok between two edges,
- io_ok lost and back within a gap,
- io_ok lost during a gap until after it,
- two toggles of tr while io_ok is low.

They check on the pins that ready falls within 1 ns of io_ok, that en stays high, that the iso bits are held or follow tr with the whole gap, and that ready rises once, exactly 130 edges after io_ok returns or 128 edges after the release of a gap that the loss fell in. The model's base current must be within 3% of its final value when ready rises. A failed check prints its trace and is counted in seq.failures. `benches/seq_reset_tb.sv` holds rst_n low, pd high and both, with the clock running and stopped and with io_ok low and high, and counts every output left unknown in seq.unknown_outputs. The bench found the ready pulse of case R9 of the design review, which was fixed in ug_seq.

`benches/seq_recovery_tb.sv` is the reset test with no reset. rst_n is high and pd low from time zero, every register of ug_seq is forced to a start value and released, and the clock then runs. 256 instances hold every combination of the state code, en, iso_tx, iso_rx, ready and the selected bit. In each batch they share one value of the counter (0, 1, 2, 15, 16, 256 or 511), of each synchroniser and of the pins. The run and io synchronisers share one of their four values, because run acts only in OFF and io_good only outside it.

- Every combination runs for 8 edges with tr at both values and both select pins at 0 and then at 3, once with io_ok high and once with io_ok falling between the load and the first edge. The fall clears the io synchroniser and ready, as a rail that is absent at power-up would, so the runs without the rail cover every pair of run and tr synchroniser values instead.
- The long runs start with the run and io synchronisers high and the tr synchroniser holding the other branch, with wake_sel at 0 and gap_sel at both extremes. They run once with io_ok high and once with io_ok low for the first 8 edges, and go on until every instance has held ready on the route that tr selects for 20 edges, or for at most 640 edges.

That makes 243,712 starts. A start is consistent when its outputs are those of the table above for its state, whatever its count. It counts as unrecovered when

- it is not consistent after at most one edge, which is the bound of the test,
- it later leaves the consistent states or makes both paths (en high with both iso bits low),
- ready is high on a route that tr does not select from the third edge on, while io_ok is low, or within 64 edges (the shortest wake-up) of a sample with en or io_ok low,
- or a long run ends without ready on the selected route.

seq.recovery_cycles is the largest number of edges that a start took to become consistent, and seq.unrecovered_starts the count of unrecovered starts. The first failures are printed. The test takes about 35 s on one core.

`flow/run.sh` (the flow bench) puts ug_seq through the stock OpenROAD flow at 100 MHz, with the timing repaired at the slow and fast Liberty corners together. It then times the routed design with its parasitics at each of those corners alone with a 5% derate, counts the router's DRC and antenna violations, and writes the routed netlist as a SPICE subcircuit of kit cells with `scripts/routed_spice.py`. The bench fails when that subcircuit differs from the committed `spice/ug_seq_routed.spice`, which the pd bench simulates in place of the sequencer.

The flow then writes the register values of the settled TX state with `scripts/seq_state_ic.py`, which runs the routed netlist at gate level in Icarus on the kit's Verilog cell models, wakes it into TX with io_ok high and the shortest wait and gap, and turns each register's value into an initial condition on its slave latch (spice/ug_seq_routed_tx.ic). The io synchroniser and ready are among them, so a bench that starts from that file must hold io_ok high. The bench also fails when that file differs from the committed one. The flow takes about 2.5 minutes on 2 cores.

### Figures

In the CI run named under the results table the seq bench gave 0 failures of 141 checks, 0 unknown outputs, a recovery within 1 edge and 0 unrecovered starts of 243,712, and the flow a worst setup slack of 7.1615 ns, a worst hold slack of 0.1165 ns (io_sync[0] to io_sync[1] at the fast corner) and no violation. The routed subcircuit holds 214 kit cells, 23 of them flip-flops, against 181 before io_ok and 151 before the recovery from unreachable states.

Before io_ok the seq bench made 95 checks and 121,856 starts. The same recovery test on the RTL of commit 3931749, with its states written as plain codes so that they could be forced, left 110,032 of the 121,856 starts unrecovered (design notes).

## Blocks

| block | file | contents |
|---|---|---|
| ug_tline | spice/ug_tline.spice | lumped ladder of one line, Q of 20 at 140 GHz unless a sweep sets it |
| ug_ls | spice/ug_ls.spice | core-domain NOR of the control and pd, sg13_hv latch to vddio, weak hold-off NMOS, core-loss clamp; one for each shunt, placed in ug_top |
| ug_shunt | spice/ug_shunt.spice, layout/ug_shunt.py | the drawn cell: one npn13G2 (inverted, Nx=10), sg13_hv PMOS switch from vbase, sg13_hv NMOS pull-down, rsil damping resistor, cap_rfcmim bypass |
| ug_ireg | spice/ug_ireg.spice | two-stage base-current regulator, vbase reservoir, enable shifter, power-down clamps, the iref pin's common-gate device, whose drain is held at the rail while the regulator is off so that the pin's capacitance never reaches the reference node, and a rail-good detector on vddio (a Brokaw cell with hysteresis and a fast-fall path) that holds the internal enable low while the rail is low and for a restart delay, and gives io_ok to the sequencer |
| ug_pgate | spice/ug_pgate.spice | sg13_hv header for vdd_seq, decoupling, discharge of vdd_seq in power-down, and a level-sensing reset with hysteresis that holds seq_rst_n low until vdd_seq passes the sequencer's working level and asserts it again on a dip |
| ug_switch | spice/ug_switch.spice | the RF part of one SPDT: the six lines, four ug_shunt and their four ug_ls, included by ug_top and ug_array4 |
| ug_top | spice/ug_top.spice | the macro of the diagram, ug_switch with ug_ireg and ug_pgate, included by every bench of the single macro |
| ug_ireg4 | spice/ug_ireg4.spice, doc/ug_ireg4.md | the array's regulator: ug_ireg as master into a replica of one on-pair, and four legs on its pass gate, each with its own sense resistor, reservoir and enable, which steers a disabled leg's current into a dump resistor |
| ug_array4 | spice/ug_array4.spice | the array macro: four ug_switch, ug_ireg4 and ug_pgate |
| ug_seq4 | rtl/ug_seq4.sv | the array's sequencer: ug_seq for all four elements, with elem_en synchronised and registered element outputs |
| ug_seq4_routed | spice/ug_seq4_routed.spice, `flow/run.sh ug_seq4` | ug_seq4 after the same OpenROAD flow, simulated in the array's power-down bench |
| ug_seq | rtl/ug_seq.sv | T/R sequencer |
| ug_seq_routed | spice/ug_seq_routed.spice, spice/ug_seq_routed_tx.ic, flow/ | the sequencer after the OpenROAD flow, 214 kit cells on vdd_seq, generated by `scripts/routed_spice.py` and simulated in the pd bench, which starts it from the register values of the settled TX state that `scripts/seq_state_ic.py` finds in a gate-level run of the same netlist |
| ug_model | model/ug_model.sv, model/fit.py | real-number model of the macro, with every corner's fits at three temperatures |

The benches are in `benches/`, one for each row group of the specification, plus `ls_supply` (ug_ls losing its core supply), `supply` (both rails ramped in both orders, and each rail lost from the TX state), `pd_powerup` (power-up into power-down, the other entry of the power-down limit), `pgate` (ug_pgate alone over core ramps from 10 ns to 1 ms, brown-out dips and short core dips with 5 ns edges, against a kit register's working level), `raildip` (vddio dips to 1.5 V and to 0 V with 20 ns edges and a 1 us bottom, from the TX state, with ug_seq's RTL acting), `raillate` (vddio ramped from zero in 100 ns and in 100 us after the core has enabled the macro, with ug_seq's RTL acting), `railgood` (the rail-good levels on a slow ramp against the regulator's headroom, also in 30 mismatch samples), `handling` (a 140 GHz staircase of input power at ANT in both states, for the compression point and the isolation under drive, described in `doc/power_handling.md`) and `bias_loss` (the insertion loss against the base bias of both pairs, for the switching time). `ripple_freq` (the ripple at 10 and 100 MHz), `rail_ac`, `rail_dc` and `rail_levels` are the model's transistor runs. The model benches are `model/bench.py` (model, model_ripple, and model_fit for `make model-params`), the sequencer's bench `benches/seq.sh` and the flow `flow/run.sh`. The datasheet is `doc/datasheet.md`. Design failures met on the way, with their causes and fixes, are in `doc/design_notes.md`. The findings of the design review and the bench that covers each are in `doc/design_review.rst`, the line-impedance sweep and the check of line Q against width (`scripts/line_q.py`) are in `doc/line_sweep.md`, the drawn cell in `doc/ug_shunt_layout.md`, and the runs at the crossings of the specification's ranges in `doc/crossings.md`.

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
| `make model-sweep` | outside CI: the I/O-rail ripple from 100 kHz to 100 MHz through the shipped model at the typical corner, beside fresh transistor runs at 1, 10 and 100 MHz, into `build/model-sweep/ripple_sweep.csv` |
| `make model-params` | outside CI: the fit runs at every corner at -40, 27 and 125 C, and `model/ug_model_params.svh` rewritten from them |
| `make switching` | outside CI: the switching time at the three corners, from the bias_loss and route benches, into `build/switching/table.md` |
| `make iref-sweep` | outside CI: the wake, drive, ripple and loop benches at the three corners with 0 to 50 pF on the iref pin, tabulated by `scripts/iref_sweep_table.py` into `build/iref-sweep/table.md` |
| `make touchstone` | Touchstone files of the extracted macro at the three corners, both states, into `build/touchstone/` |
| `signoff run array/ug_array4.toml` | outside CI for now: the array macro's configuration whole (see Array macro) |
| `make plots` | the datasheet's curves from a whole signoff run (`RUN`, default `build/signoff/ullgate`) and the model sweep |

`make` builds a virtual environment under `build/venv` from `requirements.txt` and the Icarus image of the sequencer for the route bench. The layout script needs the klayout Python module in `PYTHON_EXE` (default `python3`), which `.ci/run` installs when it is missing.

On 8 cores the CI run named under the results table took 13 min 13 s from a clean clone with an empty HOME (`time` around `.ci/run`), with 77.3 core-minutes of user and system time in all. Its signoff run of the macro took 542 s in the spec group and 187 s for the faults. From the times of the files in each run folder, the 124 runs of the spec group (mismatch samples and the seq, flow and model commands included) took 67.9 core-minutes and the 13 runs of the faults 11.6. The longest run was the route bench at slow with 196 s, then the pd bench at fast with 190 s and the model_ripple bench at slow with 155 s, whose two transistor runs go side by side. The handling bench's six runs take about 11 core-minutes and the railgood bench's 30 mismatch samples about 7. On a machine of 2 cores the same work would take about 40 minutes. The run before on commit 19321f9, with the model's transistor runs all in one model bench, passed but took 24 min 16 s: the planted fault reference_cap_size reran that bench for up to 527 s at each corner, over the 5-minute aim for one run. The model bench was split so that the fault reruns only the wake-up. The run on 99f9848 took 16 min 1 s and 84.4 core-minutes, with ug_shunt and ullgate run side by side and, for most of it, a two-job simulation of the array's benches on the same machine. The run after it, `.ci/run` in a fresh clone of commit aa34c45 with the shared specification folder beside it (so the lock check ran and passed) and an empty HOME, ended in SIGNOFF PASS for ug_shunt and ullgate in 11 min 1 s with 64.4 core-minutes, on an otherwise idle machine. Its longest run was the pd bench at fast with 155 s. The run after it, `.ci/run` in a fresh clone of commit 0cb374a (which changed documents only) with the shared specification folder beside it and an empty HOME, ended in SIGNOFF PASS for ug_shunt and ullgate (lock, 51 of 51 spec items, 5 of 5 faults) in 26 min 27 s with 162.9 core-minutes, on an otherwise idle machine of 8 cores (Intel Xeon at 2.00 GHz) that needed about 2.5 times the core time of the machine of the run on aa34c45 for the same runs. Its spec group took 1188 s and the faults 287 s. The route bench at slow took 336 s in that run and 299 s when run alone on the same machine, and the pd bench at fast 292 s. The last run, `.ci/run` in a fresh clone of commit e54e33d (which changed this paragraph only) on the same machine, again with the shared specification folder beside it and an empty HOME, ended in SIGNOFF PASS for ug_shunt and ullgate (lock, 51 of 51 spec items, 5 of 5 faults) in 22 min 6 s with 131.0 core-minutes; its spec group took 934 s and the faults 285 s, and its longest runs were the route bench at slow with 266 s and the pd bench at fast with 236 s. On that machine the CI is therefore over its 20-minute aim in both runs, and the route bench at slow was over the 5-minute aim for one run in the first of them; neither has been mended.
