# Line impedance sweep

The insertion loss row is tightest at the slow corner (ss, hbt wcs, cap wcs, res wcs) at 125 C, so the line impedances of ug_top were chosen there first and then checked at every corner and temperature. All figures below are from the schematic, through the sparam bench (ports of 50 ohm, 110 to 170 GHz, TX and RX states) and scripts/sparam_read.py, with ug_shunt as drawn in spice/ug_shunt.spice (Nx = 10, 8 x 8 um cap_rfcmim bypass, 30 ohm rsil). Each line is the ug_tline ladder with Q = 20 at 140 GHz.

The sweep was made by `scripts/sweep_lines.py`, which runs the sparam bench with the kit sections and parameters of the named corner and overrides the line parameters on the ug_top instance:

```
build/venv/bin/python scripts/sweep_lines.py --corner slow --temp 125 \
    --z1 50,55,60,65,70 --z3 80,100,120,140 --z5 50,70,90,110 --d3 70,80,90
```

Note that ug_ireg and ug_pgate were not yet in the project when the sweep was run. Stand-ins were used for both: the bases were fed by a bench current source of 0.8 mA into vbase with the 10 pF reservoir, and vdd_seq was tied to vdd. The base path is a DC bias behind the PMOS switch, the damping resistor and the bypass, so the regulator's own circuit is not expected to move these figures. The sweep must be rerun once the real blocks are included.

## Parameters

| parameter | line | meaning |
|---|---|---|
| z1 | TL1t, TL1r | ANT to the first shunt node, 90 degrees |
| z2 | TL2t, TL2r | first to second shunt node, 90 degrees |
| z3, d3 | TL3 | shorted stub on each shunt node, impedance and length at 140 GHz |
| z5 | TL5 | base stub from the HBT base to the bypass, 90 degrees |

## Results at slow and 125 C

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

## Chosen values

| parameter | value |
|---|---|
| z1 | 55 ohm |
| z2 | 50 ohm |
| z3 | 120 ohm |
| d3 | 60 degrees |
| z5 | 100 ohm |

The chosen lines at every corner and temperature, against the limits of 3.0 dB insertion loss, 18 dB isolation and 8 dB return loss:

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

## Device checks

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
