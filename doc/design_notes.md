# Design failures and their fixes

Each note gives what failed, why, and what changed. All were met in single-bench runs at one corner, on the schematic unless the note names the extracted cell.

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
- The first drawn ug_shunt raised the insertion loss at the slow corner and 125 C from 2.64 dB to 3.26 dB on the extracted cell (`signoff sim signoff/ullgate.toml sparam --corner slow -j 2`), over the 3.0 dB limit, and cut the return loss from 25.1 to 12.9 dB. The emitter had 10.0 fF to ground and the base 4.3 fF. Most of the emitter's share came from a via stack up to TopMetal2 along the whole 18.5 um emitter bar, whose upper metals couple to the collector bar and the ground sheet beside it. The base's came from a 27 um Metal2 route from the base bar to the north edge. In a copy of that slow, 125 C deck run by hand, deleting the emitter capacitor alone gave 2.72 dB and deleting the base capacitor alone 3.05 dB. Shorter stacks were then extracted from copies of the layout script. With 8 via columns in the middle of the bar the emitter had 5.9 fF under a strap as wide as the bar and 4.9 fF under a 4 um strap, 4 columns with a single TopVia2 gave 4.3 fF, and the PCell with no stack at all has 3.4 fF. We kept 8 columns and the 4 um strap, so that two TopVia2 carry the emitter current. The base port now sits at the west end of the base bar (1.4 fF). The same run then gives 2.78 dB and 19.0 dB of return loss.
- The first DRC run of ug_shunt found four kinds of error. The emitter stack's centre was off the 5 nm grid. The ptap1 rows that merge with the npn13G2's own substrate ring need the ring's pSD enclosure of 0.2 um (npnG2.c), so they get their own pSD. The via stack at the MIM's bottom-plate feed left Metal1 notches in the guard ring, so the gap is filled first. The pSD of the tap row and of the MIM guard ring were 0.23 um apart (pSD.b), so the gap is filled with pSD.
- An error amplifier with its inputs swapped, tried as a planted fault, latched the regulator off (0.04 nA a base at the typical corner), so the loop bench found no unity-gain crossing and printed no margin. The row then fails as not measured, which is no catch for a fault check, instead of with a negative margin. The planted loop fault is a Miller capacitor drawn at a tenth of its area instead, which reads -6.0 to 0.3 degrees over the three corners.
- The 20 um header of ug_pgate let vdd_seq fall to 0.889 V at the slow corner, 0.956 V on average, while the twenty registers of the power bench toggled at 100 MHz (figures of the design review's power-bench run at slow). A 1.08 V gate leaves the thick-oxide device barely above threshold at ss and -40 C, and no bench loaded the header there, because the sequencer of the route bench is co-simulated and draws no current. The header is now 200 um wide and the decoupling 15 pF. The power bench at slow reads 23.9 mV for the largest drop below the core supply and 9.2 mV on average (`signoff sim signoff/ullgate.toml power --corner slow`, schematic), and the drop is an own row at every corner.
- Twenty registers, or two clocked kit drivers, on vdd_seq of the route bench held the step near 5 ps everywhere, because every clock edge then disturbs the macro. A 400 ns cut of the route deck took 399 s against 33 s without them (ngspice on the deck that `signoff sim` wrote, typical). The route bench now loads vdd_seq with a kit resistor that draws the registers' mean current, and the clock-edge dip is judged in the power bench.
- In a deck that reruns a transient in a control loop, a save given before reset was dropped, so every probed current came back as one number and the measures read 0. The save now follows the reset.
- Inside the step pacer's window every clock edge of the route bench put spikes of up to 0.15 mA on the on bases. They are numerical. In the route bench at typical (a copy that also writes the waveforms) the current of an on base jumps by 143 uA within 15 ps of the clock's breakpoint at 1215 ns, while the clock is still under 0.2 V and far from the bridge's 0.6 V threshold, so nothing in the circuit has moved yet. A short rerun of a gap with a clock that drives only a resistor (`signoff sim tests/cases/clock_edge.toml clock_edge --corner typical` on commit 40ec031, extracted ug_shunt) reads 25.5 uA peak-to-peak on an on base over one clock cycle, and 2.8 uA with the clock held still, while the mean is 0.4011 mA in both. The lowest isolating-pair current of its gap is 0.1976 mA with the clock running and 0.1990 mA with it held. The first run of that deck, on the schematic cell before the repairs were merged, read 32 uA and 2.8 uA. The route bench therefore judges state ends on means over a clock cycle and the released pair on 1 ns means, and no circuit change was made.
- ready rose on the clock edge that released the outgoing pair, while that pair still carried base current for about 4 ns at typical, so the selected port was still shorted by its shunt when ready was high. The released base is pulled down through the weak latch load of ug_ls, whose node also carries the core-loss detector's gate, so that edge was left as it is and ug_seq gained a MAKE state that holds ready low for two more clock cycles. In the `--schematic` run of all benches on commit 28bd621, the released pair's base current (1 ns means, either sign) fell under 1 uA 6 ns after the release at every corner, 13.8 ns before ready rose.
- The supply bench raised en 1 us before iso_rx, which ug_seq never does, so vbase charged to the rail with no load and dumped into the bases when iso_rx rose. The bench now raises both on one edge and prints the highest base current over each TX entry. In the same run it was 0.4004 mA at slow and 0.4008 mA at fast, the settled current, so the entry has no overshoot.
- Taking the released pair's 1 ns means in the route bench with `meas avg`, in place of the step-weighted means, voided the run at typical: where one step spans the whole window, the measure finds no interval and fails. The step-weighted means stay, with a comment that says why.
- The plan took the wake-up to be slew-limited, with the pass gate falling at about 8.6 V/us for 180 to 210 ns at the slow corner. The wake bench shows the gate falling at about 100 V/us, so its slew is over in about 15 ns. The base current instead takes its last part with the time constant of the reference node, 40 units of 625 ohm against the 1.9 pF that holds the node to the rail (47.5 ns). The model fit reads a tail of 51 ns at typical, 61 ns at slow and 41 ns at fast. The model therefore carries a dead time, a current slew and this tail, each fitted from the wake bench's waveform. The reference capacitor is the knob for wake-up, and the ripple rejection sets its least value. A capacitor four times too large is the model's planted fault (reference_cap_size), which moves the wake-up at typical from 182 to 657 ns.
- When tr changed during the wake-up wait or during a gap, ug_seq finished the running step, raised ready for one cycle on the route that tr had left, and only then started the new toggle. The seq bench's check that ready comes only with the path tr selects failed in those two cases. WAKE, MAKE and STEADY now share one branch, in which a count that has run out with a pending tr change starts the next gap at once. The seq bench then passes all its checks.
- The pd bench with the routed sequencer (163 kit cells on vdd_seq, in place of the twenty stand-in registers) stopped with "timestep too small" in an on HBT of the RX pair, whose self-heating evaluation received NaN. At typical it stopped at a clock edge 410 ns after the release, and in a shortened copy of the deck at fast at an edge 190 ns after it, each after a step of about 0.9 ns. A clock built from a raised cosine through the same kit buffer, which has no breakpoints, also stopped at an edge, so the breakpoints alone are not the cause. With the step held to 200 ps the shortened copy at fast ran through, and so did the whole bench at fast (`signoff sim signoff/ullgate.toml pd --corner fast`, 2575 s against about 350 s with the stand-ins). Every clock edge of the sequencer is resolved in steps of a few ps, about 16,000 time points a microsecond while it is clocked, and the limit adds 5,000 a microsecond where nothing moves. A 250 MHz step pacer that held the step only while the pair was on or turning off ran longer than the global limit and was stopped after 44 minutes, and Gear of order 1 was slower still, so the bench keeps the global limit.
- The RC reset of ug_pgate followed every core ramp much slower than its time constant, so the registers were never reset (case R10 of the design review). The pgate bench with the block of commit 3931749 in place (`signoff sim signoff/ullgate.toml pgate --corner typical,slow,fast`, schematic) counted 3 missed resets at every corner, on the 10 us ramp, the 1 ms ramp and the slow dip. On the 10 us ramp seq_rst_n crossed half of vdd_seq at 0.28 V at typical, 0.47 V at slow and under 1 mV at fast, and vdd_seq took 380 to 510 ns after pd to fall under 0.1 V. ug_pgate now has a level detector with hysteresis in front of the delay, and an NMOS that discharges vdd_seq in power-down.
- The register's working level, first read with the register on vdd_seq, came out at 0.646 V at typical against 0.53 V on a slow ramp of its own supply, because vdd_seq rises by about 0.2 V within two clock cycles once the header conducts. The register in the bench now has a rail of its own.
- A clock source of zero amplitude still set a breakpoint at every edge, and the bench's 1 ms run had not ended after 11 minutes at typical. The clock's delay now lies past the end of the runs that do not clock the register.
- The first detector, with its divider at 34, 34 and 270 um of rhigh, released at 0.965 V on the 1 ms ramp at slow, 105 mV under the settled vdd_seq of 1.071 V, and the release after pd took 107 ns there against 97 ns for the RC block (pgate deck at slow, schematic). The upper resistors went to 32 and 14 um and the delay resistor from 60 to 52 um.
- With the hysteresis switch driven from trip, the switch let go as soon as trip began to rise, before the inverter had switched, so the fast corner asserted the reset only 37 mV under its release level (0.547 and 0.510 V). A 4 um detector, tried to make room for more hysteresis, put the fast corner's levels at 0.467 and 0.400 V, 36 mV above the register's working level (pgate deck at each corner, schematic). The detector went back to 1 um, and the switch is now driven from okb.
- A thin-oxide detector in moderate inversion, tried for levels that spread less over the corners, released the reset at 0.20 to 0.61 V on the slow ramps, with 2, 1 and 3 missed resets at typical, slow and fast (pgate deck, schematic). Its threshold lies under that of the PMOS load, so it won at low vdd_seq. The detector is thick oxide.
- At the crossing slow_bcs_hot (ss, 125 C, best-case passives, 1.08 V) the register works from 0.535 V, and the block of commit b1683d3 asserted the reset at 0.553 V, 18 mV above it (`signoff sim crossings/ullgate_crossings.toml pgate --corner slow_bcs_hot`, schematic). The thick-oxide threshold falls faster with temperature than the registers' working level. The divider was retuned for less hysteresis in commit 1f26af2, and the resistor load of the next note raised the hot levels further. The same command on commit 82b8e19 gives an assert level of 0.766 V against 0.540 V there.
- With a PMOS load, a dip with 50 ns edges at slow_bcs_cold left trip at -0.30 V and the delay node at 0.29 V while vdd_seq sat at 6 mV, because xctrip carried trip under ground and nothing pulled it back (a copy of the pgate deck that writes the inner nodes). On the way back up the level read as good from about 0.6 V, and only the partly charged delay held the reset, for 19 ns. The load is now an rhigh resistor, which pulls trip to vdd_seq at any voltage, and the reset after that dip lasts 53 ns.
- The bench's 1 ms run stopped with "timestep too small" where the detector switches: at slow with steps of up to 2 us, and at the crossings slow_bcs_cold and fast with steps of up to 0.5 us. The delay RC on ok made ok fall over about 0.5 us, so the detector switched slowly. The RC now has a driver of its own and the tap 24 fF to ground, but the fast corner still stopped once at 0.5 us. The run's step is held to 0.2 us, which costs about 10 s a corner, and all three corners and the five crossings then run through.
