# Line impedance sweep

The insertion loss row is tightest at the slow corner (ss, hbt wcs, cap wcs, res wcs) at 125 C, so the line impedances of ug_top are chosen there first and then checked at every corner and temperature. Each line is the ug_tline ladder with Q = 20 at 140 GHz. The sweeps run the sparam bench (ports of 50 ohm, 110 to 170 GHz, TX and RX states) through `scripts/sweep_lines.py`, which uses the kit sections and parameters of the named corner, overrides the line parameters on the ug_top instance and reads the result with `scripts/sparam_read.py`. By default it simulates the drawn shunt cell from `build/extracted/ug_shunt.spice` (written by `signoff extract signoff/ug_shunt.toml`), and with `--schematic` from spice/ug_shunt.spice. ug_ireg and ug_pgate are the real schematic blocks of the sparam bench.

## Chosen values

| parameter | line | value |
|---|---|---|
| z1 | TL1t, TL1r, ANT to the first shunt node, 90 degrees | 55 ohm |
| z2 | TL2t, TL2r, first to second shunt node, 90 degrees | 50 ohm |
| z3, d3 | TL3, shorted stub on each shunt node | 90 ohm, 45 degrees at 140 GHz |
| z5 | TL5, base stub from the HBT base to the bypass, 90 degrees | 90 ohm |

TL3 was 60 degrees until the cell was drawn, and TL3 and TL5 were 120 and 100 ohm with a 40 degree stub until the width-scaled Q below was checked. The extracted cell adds 4.9 fF from the emitter to ground and 1.4 fF from the base to the emitter and to ground, so a shorter stub is needed to resonate the off device.

## Retune on the extracted cell

With the first drawn cell and the schematic's lines (d3 = 60) the loss at the slow corner and 125 C rose from 2.637 dB to 2.783 dB and the return loss fell from 25.1 to 19.0 dB. The grid below was run at that corner on the extracted cell:

```
build/venv/bin/python scripts/sweep_lines.py --corner slow --temp 125 \
    --z1 50,55,60 --z2 45,50 --z3 100,120,140 --d3 40,45,50,55,60 --z5 100
```

Its best points were 2.712 dB (z3 = 140, d3 = 40) and 2.722 dB (z3 = 120, d3 = 40), with z1 = 55 and z2 = 50 in both. At z1 = 55, z2 = 50, z3 = 120 and z5 = 100 the stub length gives:

| d3 (degrees) | insertion loss (dB) | isolation (dB) | return loss (dB) |
|---|---|---|---|
| 40 | 2.722 | 27.34 | 25.69 |
| 45 | 2.725 | 27.30 | 24.33 |
| 50 | 2.737 | 27.24 | 22.54 |
| 55 | 2.757 | 27.16 | 20.54 |
| 60 | 2.783 | 27.08 | 18.96 |

A second grid (z1 = 55, z2 = 50, z3 of 120, 140 and 160, d3 of 30, 35 and 40, z5 of 100, 120 and 140) reached 2.682 dB at z3 = 160 and z5 = 140. The ladder holds Q = 20 at every impedance, so it does not charge a high-impedance line for its narrow conductor, and a 140 to 160 ohm line on this back end would lose far more than that. We kept 120 ohm for TL3 and 100 ohm for TL5 at that point, and moved both to 90 ohm after the check of line Q against width below.

The stub length at every corner and temperature, extracted cell, z1 = 55, z2 = 50, z3 = 120, z5 = 100 (`--corner C --temp T --d3 30,35,40,45,60`):

| corner | temp (C) | d3 = 30 | d3 = 35 | d3 = 40 | d3 = 45 | d3 = 60 |
|---|---|---|---|---|---|---|
| typical | -40 | 2.285 | 2.268 | 2.257 | 2.252 | 2.276 |
| typical | 27 | 2.323 | 2.306 | 2.295 | 2.290 | 2.316 |
| typical | 125 | 2.405 | 2.389 | 2.378 | 2.374 | 2.403 |
| slow | -40 | 2.600 | 2.586 | 2.579 | 2.581 | 2.631 |
| slow | 27 | 2.643 | 2.628 | 2.622 | 2.624 | 2.677 |
| slow | 125 | 2.741 | 2.728 | 2.722 | 2.725 | 2.783 |
| fast | -40 | 2.002 | 1.985 | 1.972 | 1.964 | 1.969 |
| fast | 27 | 2.038 | 2.021 | 2.008 | 1.999 | 2.005 |
| fast | 125 | 2.110 | 2.093 | 2.080 | 2.071 | 2.079 |

These are insertion losses in dB. At d3 = 40 the isolation is 27.34 dB or more and the return loss 25.69 dB or more at every corner and temperature, so we chose 40 degrees, which is best at the worst case.

## Line Q against width

The ladder gives every line Q = 20 at 140 GHz, and the rows are judged with that Q. A narrow line loses more, though, so the choice of 120 ohm for TL3 and 100 ohm for TL5 was checked against the Q that each width would have as a microstrip of TopMetal2 (3 um, 0.011 ohm/sq) over a Metal1 ground (0.110 ohm/sq) 9.73 um below, in oxide of relative permittivity 4.1, from the kit's typical interconnect table. `scripts/line_q.py` finds the width from the impedance by Hammerstad and Jensen's closed-form model and the conductor loss by Wheeler's incremental inductance rule, with both the strip's and the ground's skin-effect resistance, and scales the metal's resistivity to the temperature by 3.9e-3 per K. Dielectric loss and the nitride over the strip are left out, so these Q values are upper bounds.

| z0 (ohm) | width (um) | Q at 27 C | Q at 125 C |
|---|---|---|---|
| 50 | 16.45 | 36.1 | 30.7 |
| 80 | 4.96 | 29.8 | 25.3 |
| 90 | 3.11 | 26.8 | 22.8 |
| 100 | 1.83 | 23.0 | 19.6 |
| 120 | 0.55 | 12.9 | 10.9 |

A 100 ohm line needs 1.83 um and a 120 ohm line 0.55 um, both under TopMetal2's least width of 2.0 um, so neither could be drawn on this stack. With TL3 and TL5 at the Q of their width at 125 C, the loss at the slow corner and 125 C rose from 2.722 dB to 2.944 dB (extracted cell). The grid below (`scripts/sweep_lines.py --corner slow --temp 125 --z3 70,80,90,100,120 --d3 40,45,50,55,60 --z5 60,70,80,90,100`, once with Q = 20 and once with `--scaled-q`) gave, at the best stub length for each pair:

| z3 (ohm) | z5 (ohm) | d3 with Q = 20 | loss with Q = 20 (dB) | d3 with scaled Q | loss with scaled Q (dB) |
|---|---|---|---|---|---|
| 120 | 100 | 40 | 2.722 | 50 | 2.925 |
| 100 | 100 | 45 | 2.740 | 45 | 2.748 |
| 90 | 100 | 45 | 2.753 | 45 | 2.716 |
| 90 | 90 | 45 | 2.761 | 45 | 2.716 |
| 80 | 100 | 50 | 2.769 | 45 | 2.699 |
| 80 | 90 | 50 | 2.777 | 40 | 2.699 |
| 70 | 100 | 50 | 2.791 | 40 | 2.688 |

TL5 below 90 ohm gains nothing with scaled Q. We took TL3 and TL5 at 90 ohm and d3 = 45 degrees. With Q = 20 this costs 0.039 dB at the slow corner and 125 C (2.761 dB), under the 0.05 dB that we allowed, and with the scaled Q it gains 0.228 dB (2.716 dB against 2.944 dB at 45 degrees for both). Both lines are then 3.1 um wide. TL3 at 80 ohm would gain another 0.017 dB with scaled Q but cost 0.055 dB with Q = 20. The same pair at every corner and temperature, with Q = 20 (`--corner C --temp T`, extracted cell):

| corner | temp (C) | insertion loss, old lines (dB) | insertion loss (dB) | isolation (dB) | return loss (dB) |
|---|---|---|---|---|---|
| typical | -40 | 2.257 | 2.299 | 32.34 | 28.66 |
| typical | 27 | 2.295 | 2.337 | 31.58 | 28.56 |
| typical | 125 | 2.378 | 2.420 | 30.13 | 28.14 |
| slow | -40 | 2.579 | 2.619 | 29.34 | 28.06 |
| slow | 27 | 2.622 | 2.662 | 28.68 | 27.77 |
| slow | 125 | 2.722 | 2.761 | 27.35 | 27.00 |
| fast | -40 | 1.972 | 2.015 | 36.19 | 28.87 |
| fast | 27 | 2.008 | 2.051 | 35.21 | 28.96 |
| fast | 125 | 2.080 | 2.123 | 33.49 | 28.94 |

This is a sensitivity and not a row. The rows still take Q = 20 for every line.

## The insertion-loss stretch goal

The stretch goal of 2.5 dB is met at the typical and fast corners and missed at the slow corner at every temperature (2.62 to 2.76 dB on the extracted cell with the 90 ohm stubs, 2.58 to 2.72 dB with the earlier 120 and 100 ohm stubs). Three attempts were made to reach it:

1. Emitter capacitance of the layout. The drawn cell's emitter stack was cut from the whole bar to 8 via columns under a 4 um strap, which took the emitter from 10.0 fF to 4.9 fF (design notes). A single TopVia2 would save about 0.6 fF more, and the PCell alone has 3.4 fF, so at most 1.5 fF are left to win in the layout. Deleting the emitter's whole wiring capacitance in a copy of the first cell's deck moved the loss by about 0.5 dB per 10 fF, so 1.5 fF is worth under 0.08 dB.
2. The line retune above: 2.722 dB at the earlier impedances, and 2.682 dB at 160 and 140 ohm stubs, which could not be drawn on TopMetal2 and would lose far more than Q = 20 allows (Line Q against width).
3. The device size. Nx was set to 8 and 9 in a copy of the extracted netlist (its wiring kept as drawn for Nx = 10), at d3 of 40, 50 and 60 and z1 of 55 and 60:

| Nx | best insertion loss (dB) | its isolation (dB) |
|---|---|---|
| 8 | 2.716 (z1 = 60, d3 = 50) | 24.77 |
| 9 | 2.716 (z1 = 55, d3 = 40) | 26.14 |
| 10 | 2.722 (z1 = 55, d3 = 40) | 27.34 |

A smaller device lowers the off capacitance but raises the on-resistance of the isolated branch, and the two nearly cancel, so the isolation margin cannot be traded for loss this way.

The floor is set by the lines. Two quarter-wave lines with Q = 20 in the through path lose pi/(4Q) neper each, 0.68 dB together, and the stubs on four shunt nodes and the isolated branch add the rest. At the slow corner and 125 C the goal stays out of reach by about 0.2 dB with Q = 20 lines, so it is printed as unmet. It gates nothing.

## First sweep on the schematic

This sweep was run before the cell was drawn, with ug_shunt's schematic and two stand-ins: the bases were fed by a bench current source of 0.8 mA into vbase with the 10 pF reservoir, because ug_ireg was not in the project yet, and vdd_seq was tied to vdd. It chose z1, z2, z3 and z5 and a stub of 60 degrees. With today's script the same grid is:

```
build/venv/bin/python scripts/sweep_lines.py --schematic --corner slow --temp 125 \
    --z1 50,55,60,65,70 --z3 80,100,120,140 --z5 50,70,90,110 --d3 70,80,90
```

With every line at 50 ohm and d3 = 90 degrees the insertion loss is 3.12 dB, over the 3.0 dB limit. The grid (240 points) gave the lowest loss reachable for each value of one parameter with the others free:

| parameter | values | best insertion loss (dB) |
|---|---|---|
| z1 | 50, 55, 60, 65, 70 | 2.699, 2.631, 2.636, 2.695, 2.797 |
| z3 | 80, 100, 120, 140 | 2.697, 2.665, 2.645, 2.631 |
| d3 | 70, 80, 90 | 2.631, 2.657, 2.694 |
| z5 | 50, 70, 90, 110 | 2.724, 2.672, 2.647, 2.631 |

A TL1 of 55 ohm raises the impedance that the isolated branch presents at ANT and gives the best return loss (23.7 dB against 17.0 dB at 50 ohm). TL2 was then swept alone at z1 = 55, z3 = 120, z5 = 100, d3 = 75:

| z2 (ohm) | insertion loss (dB) | isolation (dB) | return loss (dB) |
|---|---|---|---|
| 45 | 2.691 | 25.95 | 22.76 |
| 50 | 2.665 | 27.27 | 23.02 |
| 55 | 2.732 | 28.04 | 17.75 |
| 60 | 2.868 | 28.70 | 14.71 |

The shorter TL3 resonates the off capacitance better. The stub length was swept at z1 = 55, z3 = 120, z5 = 100:

| d3 (degrees) | insertion loss (dB) | isolation (dB) | return loss (dB) |
|---|---|---|---|
| 50 | 2.637 | 27.32 | 26.84 |
| 55 | 2.635 | 27.33 | 25.90 |
| 60 | 2.637 | 27.32 | 25.08 |
| 65 | 2.643 | 27.31 | 24.35 |
| 70 | 2.652 | 27.30 | 23.67 |
| 75 | 2.665 | 27.27 | 23.02 |

The ladder holds Q = 20 at every impedance, so it does not charge a high-impedance line for its narrow conductor. We therefore stop at 120 ohm for TL3 and 100 ohm for TL5, where the last steps gain under 0.02 dB.

The lines chosen then (d3 = 60) at every corner and temperature, against the limits of 3.0 dB insertion loss, 18 dB isolation and 8 dB return loss:

| corner | temp (C) | insertion loss (dB) | isolation (dB) | return loss (dB) |
|---|---|---|---|---|
| typical | -40 | 2.173 | 32.31 | 26.30 |
| typical | 27 | 2.211 | 31.54 | 26.26 |
| typical | 125 | 2.295 | 30.06 | 26.02 |
| slow | -40 | 2.493 | 29.33 | 25.89 |
| slow | 27 | 2.536 | 28.66 | 25.68 |
| slow | 125 | 2.637 | 27.32 | 25.08 |
| fast | -40 | 1.890 | 36.14 | 26.10 |
| fast | 27 | 1.926 | 35.16 | 26.23 |
| fast | 125 | 1.998 | 33.41 | 26.36 |

The slow corner at 125 C keeps 0.36 dB for extraction. The 2.5 dB stretch goal is met at the typical and fast corners and missed at the slow corner at every temperature (2.49 to 2.64 dB).

### Device checks on the schematic

These were run at z1 = 55, z3 = 120, z5 = 100 and d3 = 75 before the stub length was settled.

| change | slow, 125 C (dB) | typical, 27 C (dB) |
|---|---|---|
| Nx = 10, bypass 8 x 8 um | IL 2.665, iso 27.27 | IL 2.223, iso 31.49 |
| Nx = 8 | IL 2.650, iso 24.69 | IL 2.250, iso 28.59 |
| bypass 7 x 7 um | IL 2.658 | IL 2.220 |
| bypass 10 x 10 um | IL 2.680 | IL 2.234 |

Nx = 8 saves 0.015 dB at the slow corner but costs 2.6 dB of isolation, so Nx = 10 is kept. The bypass size moves the loss by about 0.01 dB per micrometre of side, so the 8 x 8 um cap_rfcmim stays as planned.

The DC operating point with 0.8 mA into vbase shared by one on-pair (0.4 mA a base) gives these drops:

| corner | temp (C) | vbase (V) | PMOS switch drop (V) | damping drop (mV) |
|---|---|---|---|---|
| typical | 27 | 1.289 | 0.348 | 11.8 |
| slow | -40 | 1.357 | 0.371 | 10.5 |
| slow | 125 | 1.335 | 0.475 | 17.2 |
| fast | 125 | 1.212 | 0.348 | 13.6 |

A short transient that toggles two shunts, with the bases fed from the same source, ran without a time-step failure at slow, -40 C and at fast, 125 C, so the HBT self-heating node is left on.
