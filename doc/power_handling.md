# Power handling

The made path compresses first. With TX made, the TX shunts (xq1 at the quarter-wave point, xq2 at the port) are off, with their bases held low at DC and left open at 140 GHz by the base stubs, so the whole swing of the path stands across the off devices. The gain starts to fall near +15 dBm available at ANT, where the TX port swings about 1.3 V peak. The isolating arm holds its short well past that point, because the base current of its on pair (0.4 mA a device) keeps far more charge in the saturated HBTs than the RF current through them takes out. Its isolation falls by 0.5 to 1.6 dB from +10 to +18 dBm, and its base current moves only above +18 dBm.

## Bench

benches/handling.sp drives ANT from a 50 ohm source at 140 GHz with TX and RX on 50 ohm, in the TX and RX states, with the extracted ug_shunt and the regulator live from the operating point. The power is the source's available power. After 4 quiet cycles it is stepped through -10, 0, 10, 12, 14, 15, 16, 17, 18, 20 and 23 dBm, 12 cycles a step, in one transient for each state. scripts/handling_read.py reads the fundamental at both ports over the last 8 whole cycles of each step and prints:

| figure | meaning |
|---|---|
| p1db_dbm | input power at which the gain first falls 1 dB under the low-power gain, interpolated, the lower of the two states |
| iso_10dbm_db | available power over the off port's fundamental with +10 dBm at ANT, the lower of the two states |
| p1db_tx_dbm, p1db_rx_dbm, iso_10dbm_tx_db, iso_10dbm_rx_db | the same for each state |
| gain_low_tx_db, gain_low_rx_db | low-power gain, the highest of the -10, 0 and +10 dBm steps |
| ib_iso_10dbm_tx_ma, ib_iso_10dbm_rx_ma | higher base current of the isolating pair over the +10 dBm read |

A sweep that never compresses by 1 dB prints 23 dBm with a note that it is a lower bound. A missing or short run, a base current that moves by more than 1% before the drive, a source that does not read its step's power within 0.1 dB, a sweep that does not span -10 to 23 dBm and states stepped differently are errors, so the rows fail. The reader also leaves each run's table in build/handling for the plot.

The rows handling_p1db (at least 13 dBm) and handling_isolation (at least 18 dB, the specification's small-signal isolation limit) run at every corner at -40 and 125 C.

## The epi charge of the shunt HBTs

ngspice's VBIC does not hold its own operating point in a transient while the device is in reverse saturation and its epi charge (qco) is set. One npn13G2 with Nx = 10, 0.4 mA into the base and its emitter grounded through 25 ohm drifts with no drive at all, and the drift depends on the step:

| step | base after 300 ps (V) |
|---|---|
| operating point | 0.926 |
| 5 ps | 0.923 |
| 2 ps | 0.918 (settled) |
| 0.5 ps | 0.904 |
| 0.2 ps | 0.874 |
| 0.1 ps | stops at the first time point |

A drift that grows as the step shrinks is the simulator's, not the device's. In the macro it was the jolt at the start of every transient (the on pair's base current from 0.400 to 0.44 mA), the stops with "timestep too small" at fast -40 C and typical 27 C, and most of the gap between the transient and the .ac figures. The bench therefore sets qco = 0 on the four shunt HBTs with altermod before each state's run. qco is 1e-18 C in the kit, and the change leaves the macro's operating point and its S-parameters at 140 GHz as they were (S21 -2.3372 dB and S31 -31.7269 dB with and without it, typical, 27 C, extracted ug_shunt). With it the base currents stay within 0.1 uA of the operating point until the drive starts, so the 210 quiet cycles of the first version are gone.

The transient now agrees with the small-signal analysis. At typical and 27 C with reltol 1e-5 the -10 dBm step reads 2.341 dB of loss and 31.74 dB of isolation against 2.337 dB and 31.73 dB from the .ac analysis. A step limit of 1 ps in place of 2 ps gives the same figures to 0.001 dB, because the truncation error already holds the step near 0.12 ps. At the project's reltol of 1e-4 the -10 dBm step still reads up to 0.09 dB of extra loss and the 0 and +10 dBm steps about 0.04 dB, while the compressed steps agree with the reltol 1e-5 run within 0.02 dB. The reader therefore takes the highest gain up to +10 dBm as the low-power gain, the choice that gives the larger compression. P1dB at typical and 27 C reads 18.50 dBm at reltol 1e-4 and 18.45 dBm at 1e-5, so the row's figure is within 0.05 dB of the tighter run. A row run at 1e-5 would take about 2.2 times as long.

## What the figures cover

Each power is held for 12 cycles (86 ps) after the lower powers, from the operating point. The bypass capacitor in each shunt supplies the base current within that time, and the regulator answers through the 11.6 pF reservoir on vbase over microseconds. Over the sweep vbase falls by 0.5 to 1.4 mV, and the isolating pair's current stays within 0.02 mA of 0.40 mA up to +18 dBm and moves by up to 0.08 mA at +20 and +23 dBm.

The long drive bounds what the short steps leave out. `signoff sim signoff/ullgate.toml handling --corner slow --samples 0 -j 1 --at temp=-40 --at drive_ns=20` holds +10 dBm (drive_dbm) in the TX state for 20 ns and prints the isolation and the isolating pair's current over the first and the last 8 cycles (iso_early_db, iso_late_db, ib_iso_early_ma, ib_iso_late_ma), with a 1 ns series in build/handling. At slow and -40 C, with the deck of commit d32ecf0, it took 12.4 minutes on one core:

| drive | isolation, first to last (dB) | isolating pair, first to last (mA) | gain, first to last (dB) | vbase over the drive (mV) |
|---|---|---|---|---|
| +10 dBm for 20 ns | 29.553 to 29.533 | 0.400 to 0.399 | -2.668 to -2.670 | -0.34 |
| +20 dBm for 5 ns (`--at drive_ns=5 --at drive_dbm=20`) | 28.55 to 28.22 | 0.406 to 0.403 | -3.99 to -4.11 | -2.1 |

At +10 dBm nothing moves by more than 0.02 dB over 20 ns, and the changes flatten after the first 4 ns, so the row's isolation holds for a long pulse. At +20 dBm vbase falls by about 0.5 mV a nanosecond and the isolation by 0.33 dB over 5 ns, still slowing at the end. That pulse is past P1dB at every corner, and what the regulator makes of it over microseconds was not run.

## Results

Extracted ug_shunt, schematic ug_ireg and ug_pgate, `signoff sim signoff/ullgate.toml handling --corner C --samples 0 -j 1 --at temp=-40,27,125` with the deck and reader of commit b56ae09. The rows judge -40 and 125 C. The TX and RX states read the same within 0.001 dB in every run, because both arms hold the same extracted cell and lines.

| corner | temp (C) | P1dB (dBm) | isolation at +10 dBm (dB) | low-power gain (dB) | isolating pair at +10 dBm (mA) | run time (s) |
|---|---|---|---|---|---|---|
| typical | -40 | 18.93 | 32.48 | -2.342 | 0.400 | 117 |
| typical | 27 | 18.50 | 31.70 | -2.380 | 0.400 | 96 |
| typical | 125 | 17.66 | 30.21 | -2.463 | 0.402 | 130 |
| slow | -40 | 19.20 | 29.55 | -2.667 | 0.399 | 106 |
| slow | 27 | 18.76 | 28.87 | -2.710 | 0.400 | 92 |
| slow | 125 | 17.94 | 27.48 | -2.811 | 0.402 | 131 |
| fast | -40 | 18.68 | 36.28 | -2.054 | 0.401 | 119 |
| fast | 27 | 18.23 | 35.30 | -2.090 | 0.402 | 105 |
| fast | 125 | 17.34 | 33.53 | -2.162 | 0.402 | 107 |

Run times are wall-clock on the shared machine with one other ngspice run beside each. The six row runs took 710 s together, about 12 core-minutes. Should that be too much for CI, the 12 and 15 dBm steps can go, which saves about 16%.

Both rows hold at every corner, with at least 4.3 dB of P1dB margin (fast, 125 C) and 9.5 dB of isolation margin (slow, 125 C). At every corner P1dB is lowest at 125 C, by 1.3 dB against -40 C.

doc/datasheet_handling.png shows output power and isolation against input power in the TX state at typical and 27 C, slow and -40 C and fast and 125 C. It is drawn by `build/venv/bin/python scripts/handling_plot.py` from the tables that the reader left in build/handling for those three runs.

## Figures made before the epi-charge fix

Every handling figure made before commit b56ae09 came from the drifting transient, including those of the first version of this note (P1dB 15.15 to 16.65 dBm, isolation at +10 dBm 23.96 to 29.53 dB) and the figures quoted when the bench was asked for (a 1 dB gain drop between +14 and +17 dBm, 26.0 dB at +11 dBm and 22.0 dB at +14 dBm at typical, and 24.7 dB at +14 dBm with 0.5 mA a device). Those runs showed the isolating arm losing its short at +12 to +16 dBm and dragging the gain with it. With the drift removed, the isolating arm barely moves in that range and the made path sets P1dB. The same run at typical and -40 C reads 15.62 dBm and 28.89 dB before the fix and 18.93 dBm and 32.48 dB after it.

## What sets the compression

- Made path (TX or RX): the off shunts of the made path. P1dB does not move with the isolating pair's base current (19.20 to 19.21 dBm from 0.3 to 0.5 mA at slow and -40 C), and it rises by 0.4 dB at Nx = 8 and 1.2 dB at Nx = 5, so it is the size of the off devices, not the charge of the on pair, that sets it. We did not separate which junction of the off devices conducts first, because the bench saves only the port voltages and the base currents.
- Isolating arm: the stored charge of the on pair, which sets the isolation under drive. The isolation falls by 0.5 to 1.6 dB from +10 to +18 dBm and by a further 1.6 to 3.8 dB up to +23 dBm.

## Study at slow and -40 C

Scratch copies of the slow, -40 C run deck of the runs above, TX state only, each with one change. Base current is set through the reference (iref_ua 15, 20 and 25 uA for 0.3, 0.4 and 0.5 mA a device). Nx is changed on the HBT of the extracted cell, whose other parasitics stay as drawn for Nx = 10, the largest the kit offers. TL1 is the z1 parameter of ug_top.

| change | P1dB (dBm) | isolation at +10 dBm (dB) | isolation at +14 dBm (dB) | low-power gain (dB) | isolating pair at +14 dBm (mA) |
|---|---|---|---|---|---|
| as built (0.4 mA, Nx = 10, z1 = 55 ohm) | 19.20 | 29.55 | 29.49 | -2.667 | 0.403 |
| 0.3 mA a device | 19.21 | 29.28 | 29.20 | -2.679 | 0.304 |
| 0.5 mA a device | 19.20 | 29.74 | 29.69 | -2.658 | 0.502 |
| Nx = 8 | 19.62 | 26.61 | 26.54 | -2.677 | 0.405 |
| Nx = 5 | 20.36 | 20.99 | 20.90 | -2.850 | 0.408 |
| z1 = 45 ohm | 19.49 | 29.66 | 29.61 | -2.838 | 0.404 |
| z1 = 65 ohm | 19.24 | 29.70 | 29.64 | -2.778 | 0.404 |

The base current buys isolation (0.46 dB from 0.3 to 0.5 mA) and no P1dB. A smaller HBT buys P1dB at the cost of isolation, 2.9 dB at Nx = 8 and 8.6 dB at Nx = 5, where it also adds 0.18 dB of loss and leaves 3 dB of isolation margin against 11.5 dB as built. Moving TL1 off 55 ohm costs 0.1 to 0.17 dB of loss for at most 0.3 dB of P1dB. None of these is worth the loss or the isolation it costs while P1dB holds 4.3 dB of margin, so the circuit is left as it is.

## The technique of Schmid et al.

"On the Analysis and Design of Low-Loss Single-Pole Double-Throw W-Band Switches Utilizing Saturated SiGe HBTs" (Schmid, Song, Coen, Ulusoy and Cressler, IEEE Transactions on Microwave Theory and Techniques, 2014) states in its abstract an input P1dB of 22 dBm from a technique of its own, with a 48-hour RF stress measurement. A second search found the abstract and keywords only, not the section that describes the technique, so it was not tried here.
