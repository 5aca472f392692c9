# Shunt cell layout

ug_shunt is drawn by `layout/ug_shunt.py` with klayout.db, from the kit's PCells (npn13G2, pmosHV, nmosHV, rsil, rfcmim, ptap1, ntap1 and via_stack) and a few wires. `make layout` writes `build/gds/ug_shunt.gds` and `make picture` renders the drawing below. The macro places this one cell four times, so the four shunts are identical by construction.

![ug_shunt](ug_shunt_layout.png)

We take TopMetal2 over a Metal1 ground as the metal of the lines, which stay outside the cell as lumped ladders.

- The HBT (Nx = 10) lies along the south edge, mirrored so that its collector bar faces the line and its base bar faces north.
- The emitter bar is taken up to TopMetal2 by one via stack in its middle, and a 4 um TopMetal2 strap runs from there to the south edge. The stack covers 8 via columns rather than the whole bar, because each micron of stack adds emitter capacitance to the collector bar and the ground sheet.
- The collector bar is strapped along its whole length to a Metal1 ground sheet at the line edge. Substrate taps sit on three sides of the HBT ring, and a Metal1 band joins the north tap row to the MIM's guard ring.
- The bypass cap_rfcmim stands north of the HBT, turned so that its bottom-plate feed meets the tap row. Its return via stack lies at that feed, beside the HBT.
- The base leaves the west end of the base bar straight to the west edge, where the base stub attaches. A longer base route adds base capacitance, which detunes the stub.
- The damping resistor, the pull-down and the PMOS switch form a column on the east side. The PMOS keeps the single 30 um finger of the schematic, with its n-well tap on vbase.

## Ports

| port | metal | edge | net |
|---|---|---|---|
| e | TopMetal2 | south | emitter, on the signal line |
| gnd | Metal1 | south | collector, substrate, bypass return, pull-down source |
| b | Metal1 | west | HBT base, one end of the base stub |
| byp | TopMetal1 | north | MIM top plate, other end of the base stub |
| onb | Metal1 | north | both driver gates, from the level shifter |
| vbase | Metal1 | east | PMOS source and n-well, from ug_ireg |

## Figures

From `signoff run signoff/ug_shunt.toml -j 2` on the extracted cell (Magic, parasitics "c"): no DRC violation, LVS matches 5 devices and 6 ports, the area is 893.8 um2 and the wiring capacitance 21.95 fF. Of this, the emitter carries 4.90 fF to ground, of which about 3.4 fF belongs to the PCell's own emitter fingers and bar. The base carries 1.41 fF to ground and 1.46 fF to the emitter.

The damping drop of the cell bench (`benches/shunt.sp`, 0.5 mA of base current through its own 100 ohm base stub) in the same run, extracted:

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| typical | 11.69 mV | 14.73 mV | 19.24 mV |
| slow | 13.07 mV | 16.47 mV | 21.52 mV |
| fast | 10.30 mV | 12.98 mV | 16.96 mV |

The RF rows of the macro with the extracted cell in all four places, beside the same points with the cell's schematic, from `scripts/sweep_lines.py --corner CORNER --temp T` and the same with `--schematic` on commit 96310de, which set the 90 ohm stubs (z1 = 55, z2 = 50, z3 = 90, d3 = 45, z5 = 90, which ug_top holds). The script runs the sparam bench with the extracted netlist that `signoff extract signoff/ug_shunt.toml` writes. ug_ireg and ug_pgate are schematic in both.

| corner | temp | insertion loss, extracted | schematic | isolation, extracted | schematic | return loss, extracted | schematic |
|---|---|---|---|---|---|---|---|
| slow | -40 C | 2.619 dB | 2.547 dB | 29.34 dB | 29.28 dB | 28.06 dB | 24.84 dB |
| slow | 27 C | 2.662 dB | 2.589 dB | 28.68 dB | 28.61 dB | 27.77 dB | 24.97 dB |
| slow | 125 C | 2.761 dB | 2.689 dB | 27.35 dB | 27.28 dB | 27.00 dB | 25.17 dB |
| typical | -40 C | 2.299 dB | 2.233 dB | 32.34 dB | 32.23 dB | 28.66 dB | 23.95 dB |
| typical | 27 C | 2.337 dB | 2.271 dB | 31.58 dB | 31.46 dB | 28.56 dB | 24.13 dB |
| typical | 125 C | 2.420 dB | 2.354 dB | 30.13 dB | 30.00 dB | 28.14 dB | 24.47 dB |
| fast | -40 C | 2.015 dB | 1.951 dB | 36.19 dB | 36.04 dB | 28.87 dB | 22.91 dB |
| fast | 27 C | 2.051 dB | 1.987 dB | 35.21 dB | 35.07 dB | 28.96 dB | 23.13 dB |
| fast | 125 C | 2.123 dB | 2.059 dB | 33.49 dB | 33.33 dB | 28.94 dB | 23.52 dB |

In the CI run on commit f1ea3e8 the macro's drive bench at the typical corner gives 0.3949 mA of base current and a damping drop of 11.63 mV with the extracted cell, the same as the schematic run on that commit. Over its 30 mismatch samples the highest base current of the four devices is 0.4051 mA extracted and 0.4033 mA on the schematic, because the samples draw differently once the devices are renumbered.

Every row is met on the extracted cell. The 2.5 dB insertion-loss stretch goal is missed at the slow corner at every temperature, as it already was on the schematic.
