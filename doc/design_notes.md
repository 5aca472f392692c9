# Design failures and their fixes

Each note gives what failed, why, and what changed. All were met on the schematic in single-bench runs at one corner.

- Level shifter kept its on state when the core supply was removed with vddio up. Both input NMOS devices fall off with the core supply, so the latch holds. We added a core-loss detector and clamp to ug_ls (case R1 of the design review).
- Regulator unity-gain frequency was 9.8 MHz at the slow corner, under the 10 MHz target. The Miller capacitor went from 0.86 to 0.73 pF and the nulling resistor from 3.1 to 5.2 kohm, which gives 11.6 to 19.3 MHz with 65 to 69 degrees of margin.
- The sense resistor came out at 616 ohm because of its contact resistance. The rppd unit was lengthened from 9.2 to 9.35 um.
- The first phase-margin formula took the phase at 10 kHz as the DC phase and printed 143 degrees. The loop sweep now starts at 1 Hz.
- The regulator bias could not be mirrored from iref, because every bit of the pin current must flow through Rref. The bias now comes from vddio through an rhigh resistor into an NMOS diode, and is cut in power-down.
- With all lines at 50 ohm the insertion loss at the slow corner and 125 C was 3.12 dB. The sweep of line impedances chose TL1 55 ohm, TL3 120 ohm at 60 degrees and TL5 100 ohm, which gives 2.64 dB there.
- The sequencer clock was counted twice through d_cosim. An unknown state between two bridge thresholds reached Icarus as a second rising edge. The adc_bridge now has one threshold.
- Kit resistors and capacitors written with r and c prefixes were read as ideal elements. They are instanced with an x prefix.
- The reset delay of ug_pgate was 161 ns at the slow corner with an rhigh resistor. An rppd resistor with a 2 pF capacitor gives 44 to 70 ns.
- scikit-rf 1.3.0 imports typing_extensions without declaring it, so a fresh virtual environment failed. It is pinned in requirements.txt.
- The route bench could not resolve the gaps in 10 ps steps, so every toggle counted as a fault. With the step limited to 1 ns the largest step in a gap was 0.23 ns. A flat PWL with corners every 10 ps, and then a pacer of sines that started abruptly, both stopped the run with "timestep too small" in the HBT at the first corner, because a breakpoint cuts the step to femtoseconds and the VBIC charge error estimate then runs away (also with self-heating off). The bench now carries a step pacer: two 8 GHz sines in quadrature on their own capacitors, connected to nothing in the macro, with a 2 ns raised-cosine envelope from 10 to 50 ns after each tr edge. The truncation-error control keeps the step near 6 ps there, and the route row is met at the typical corner with the lowest isolating-pair current at 0.17 mA in each toggle.
- With the pacer in place, the first TX state of the route bench ended at the slow corner with -1.27 uA on the passing pair, over the 1 uA bound for a passing device. The sample 1 ns before the gap fell on a ringing that every clock edge sets off in the ladder currents once the step is a few ps (the base node steps about 6 mV within 0.4 ps while no supply or control moves, and an on base rings by up to 0.15 mA). The end of each state is now judged on the mean base current over its last clock cycle, which is -0.2 nA for that pair.
- An error amplifier with its inputs swapped, tried as a planted fault, latched the regulator off (0.04 nA a base at the typical corner), so the loop bench found no unity-gain crossing and printed no margin. The row then fails as not measured, which is no catch for a fault check, instead of with a negative margin. The planted loop fault is a Miller capacitor drawn at a tenth of its area instead, which reads -6.0 to 0.3 degrees over the three corners.
