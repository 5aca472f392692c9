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
- The pd bench with the routed sequencer took 66.5 minutes at fast (`signoff sim signoff/ullgate.toml pd --corner fast` on a copy of commit 3931749 that counted its time points, five other runs on the machine). Of its 57,181 points, power-up into power-down with the clock stopped took 10,009 (0 to 2 us, all set by the 200 ps step limit), the clocked wake-up 12,325 (2 to 2.75 us, 164 a clock cycle), the TX state 2,061, and power-down with the clock still running into the unpowered sequencer 32,786 (2.9 to 6.3 us). Each point cost about 70 ms. The tries that followed, each at fast with other runs on the machine:
  - Two decks. The power-up leg alone over 0.5 us took 98.7 s with the 200 ps limit, 85.6 s with KLU, and 22.4 s with KLU and no limit (521 points). Its current fell from 0.199 uA at 0.1 us to 0.1225 uA at 0.3 to 0.5 us and 0.1147 uA at 1.5 to 2 us, so a read at 0.4 to 0.5 us is the higher one and stands.
  - The TX leg from the pd release through the clocked wake-up, over 0.45 us of clock, took 710 s with the 200 ps limit (7,894 points) and 543 s with KLU and no limit (6,331 points). Both read 0.955 mA on vddio at the end. With reltol=1e-3 added it stopped at the pd release with "timestep too small" in an on HBT.
  - The routed sequencer alone, clocked for 20 cycles, took 164 points a cycle with KLU and the limit, 137 with 300 ps clock edges, 98 with trapezoidal integration, 90 with reltol=1e-3 and 97 with trtol=50, at about 84 ms a point. Even the best of these leaves the 64-cycle wake-up, at its shortest wake setting, at over ten minutes, far over the five minutes that one run may take.
  - The TX leg therefore starts settled in TX. A gate-level run of the same routed netlist on the kit's Verilog cell models (`scripts/seq_state_ic.py`, run by the flow bench, which fails when the committed file differs) wakes it into TX at 100 MHz and writes each register's value as an initial condition on its slave latch (spice/ug_seq_routed_tx.ic). The operating point then holds the macro in TX with the sequencer's registers live. The clock runs for eleven cycles before pd and three after, and the leakage is read at 0.7 to 0.9 us with KLU and no step limit. The whole bench took 3 min 52 s at fast beside the power-up leg, with 0.80165 mA on the RX pair before pd (0.80164 mA in the old deck) and ready and en high through the read.
- The route bench took 5 min 20 s at typical with eight runs on the machine after its states were cut from 600 to 400 ns and KLU was added, because its step pacer held the step near 1.5 ps, not the 6 ps that its comment said, over 40 ns after each tr edge (32,000 of its 46,179 points). The pacer now runs at 3 GHz from 20 to 32 ns after each edge, which still covers the first 5 ns of each gap with a largest step of 7.6 ps. The bench took 3 min 33 s with 31,672 points and read the same route figures.
- The power bench took 305 s at slow. Its clock now starts at 0.5 us, once the base current has settled, and the read is at 0.6 to 0.8 us, with KLU. At slow and typical together it took 2 min 3 s and read the same figures as before (23.92 mV and 27.61 mV of supply drop, 3.055 mW at typical). In the CI run that followed it still took 146 s at slow, so the clock now starts at 0.55 us and the read is at 0.6 to 0.7 us, ten clock cycles. The run at slow then took 80 s and read 24.18 mV against 24.19 mV.
- ug_seq set its outputs only on its own transitions, so flip-flops that powered up without a reset could keep a combination that it never makes (case R10 of the design review). The recovery test `benches/seq_recovery_tb.sv`, run in Icarus on a copy of the RTL of commit 3931749 with its states written as plain codes, left 110,032 of 121,856 starts unrecovered: 78,744 never became consistent within their run, 31,016 only after more than one edge, and 272 held ready on a route that tr did not select because a count was left over in STEADY. All 7,616 starts in STEADY with en low kept ready high with no pair biased to the end of the run. Every unreachable combination now goes to OFF on the next edge, a STEADY with a count other than zero among them, and the outputs are decoded from the next state. The seq bench then gives 0 failures of 95 checks, 0 unknown outputs, 0 unrecovered starts and a recovery within 1 edge (`signoff sim signoff/ullgate.toml seq flow -j 2` on commit 0ee6ce1).
- The first recovery test did not compile, because Icarus refuses a plain value forced onto an enum variable without a cast, and a cast needs the type, which is local to ug_seq. The states are now localparam codes of a 3-bit register.
- The committed routed netlist of commit 3931749 held five state flip-flops (state_0 to state_4), because Yosys had recoded the enum to one-hot. The default branch for codes 5 to 7 had no counterpart in the layout, and 27 of the 32 values of those five flip-flops lay outside the machine with no way back. The state register now carries fsm_encoding "none", and the routed netlist holds three state flip-flops.
- With the recovery check in front of the output assignments of each branch, the flow synthesised 193 cells and routed 214 (setup 7.111 ns, hold 0.115 ns, `flow/run.sh`), against 131 and 151 before, because every output flip-flop gained the recovery term. The pd bench simulates each of these cells as transistors and took 54.5 minutes at fast with the old netlist. Decoding the outputs from the next state gave 159 synthesised and 181 routed cells, with 7.172 ns of setup slack and 0.123 ns of hold slack. The synthesis step of the flow alone gave 153 cells for the binary code with the recovery check taken out, against 131 for the one-hot code of commit 3931749, so about 22 cells of the growth come from the binary code.
- The first form of the recovery test ran every start to 640 edges and was stopped after 10 minutes. ug_seq runs at 100,000 to 200,000 instance-cycles a second in Icarus, and several times slower in the first edges after the registers are released. The test now gives every combination a short run of 8 edges and only a subset the long runs to ready, with the pins of the short runs at two extremes rather than crossed.
- Two copies of the new RTL each with one part of the check taken out show what each part is for. Without the output check (outputs decoded, codes 5 to 7 and a STEADY count still sent to OFF) every start stayed consistent, but 7,808 raised ready within 64 edges of en being low, which is the STEADY with en low of case R10 going straight to ready while the regulator starts. Without the count check in STEADY, 272 starts held ready on a route that tr did not select.
- With 2 pF on iref, a copy of the wake bench read 1.75 mA of peak pair current (0.87 mA on Q3) and 485.5 ns of settling at typical, and a copy of the ripple bench read 8.75% (`signoff sim` of the copies at typical, extracted ug_shunt, case R11 of the design review). xswref left the pin to the chip's sink while en was low, so at enable the pin charged from ground to vref from the 1.9 pF that holds vref to the rail. While enabled, the pin's capacitance to ground made vref lag every rail edge. The loop's margin did not move (67.1 degrees). iref now leaves ug_ireg through a common-gate NMOS whose gate is referred to ground, and the drain of that device is held at the rail while en is low, so the pin settles between pd and en.
- The first gate bias of the common-gate device, two NMOS diodes of w=2u l=4u fed at about 5 uA through rhigh, moved by 20 mV for each 50 mV rail step, because the diodes sat in strong inversion with about 130 kohm against the 200 kohm feed. The pin followed by 15 mV, and the copy of the ripple bench read 4.6% at typical with 2 pF. Wide diodes in weak inversion moved less but left the pin at 0.67 V, where the bench's long-channel sink lost 30% of its current (0.55 mA on the pair). The diodes now run at 40 to 90 uA, and the gate sees them through a filter of about a microsecond once en is high, bypassed while en is low.
- With the filter's capacitor at 0.49 pF, a bypass of w=0.5u and the diodes (w=4u l=2u) fed through about 17 kohm, the gate had not settled when en rose 60 ns after pd at slow, and the filter's resistor then carried the rest for microseconds. The pin stood 0.29 V under its working voltage at en and rose by 0.1 V in the first microsecond after it (copy of the wake bench at slow, 2 pF). The feed went to about 11 kohm, the diodes to w=8u and the bypass to w=2u, and the pin is now within 7 mV of its working voltage at en at slow.
- With 10 pF on the pin, a common-gate device of w=20u l=2u had charged the pin to 1.22 V of its 1.41 V when en rose at typical, because it carries under 100 uA at 1.3 V of gate drive, and the rest came from vref: 0.57 mA peak on Q3 (copy of the wake bench, `--at` sweep at typical). A second follower for the charging, with its gate 0.2 V lower and its drain cut at en, charged the pin 0.1 V past its working voltage, so the pin fell back after en and settling with 2 pF grew from 205 to 236 ns at typical. It was removed, and the common-gate device is now w=40u l=1u, which charges 10 pF within the 60 ns (0.395 mA peak at typical and slow).
- The drive bench's operating point in power-down, with every HBT at no current, failed in mismatch sample 5 at typical ("temperature limiting function received NaN", then "timestep too small"). The bench now starts with both rails at ground and ramps them in 20 ns with pd high.
- The model bench at typical after the change of the reference pin (`signoff sim signoff/ullgate.toml model --corner typical -j 2`, extracted ug_shunt) fitted a current slew of 0.0253 mA/ns against 0.0407 before, a tail of 54.2 ns against 50.9 ns and a slow rail sensitivity of 20.9 uA/V against 0.9 uA/V, which is the pin gate's filtered share of a rail step. The model's wake-up of 212.5 ns is within 0.18% of the transistors' 212.1 ns. `make model-params` rewrote the sequencer bench's parameters, and the seq bench then passed all its checks.
- The RC reset of ug_pgate followed every core ramp much slower than its time constant, so the registers were never reset (case R10 of the design review). The pgate bench with the block of commit 3931749 in place (`signoff sim signoff/ullgate.toml pgate --corner typical,slow,fast`, schematic) counted 3 missed resets at every corner, on the 10 us ramp, the 1 ms ramp and the slow dip. On the 10 us ramp seq_rst_n crossed half of vdd_seq at 0.28 V at typical, 0.47 V at slow and under 1 mV at fast, and vdd_seq took 380 to 510 ns after pd to fall under 0.1 V. ug_pgate now has a level detector with hysteresis in front of the delay, and an NMOS that discharges vdd_seq in power-down.
- The register's working level, first read with the register on vdd_seq, came out at 0.646 V at typical against 0.53 V on a slow ramp of its own supply, because vdd_seq rises by about 0.2 V within two clock cycles once the header conducts. The register in the bench now has a rail of its own.
- A clock source of zero amplitude still set a breakpoint at every edge, and the bench's 1 ms run had not ended after 11 minutes at typical. The clock's delay now lies past the end of the runs that do not clock the register.
- The first detector, with its divider at 34, 34 and 270 um of rhigh, released at 0.965 V on the 1 ms ramp at slow, 105 mV under the settled vdd_seq of 1.071 V, and the release after pd took 107 ns there against 97 ns for the RC block (pgate deck at slow, schematic). The upper resistors went to 32 and 14 um and the delay resistor from 60 to 52 um.
- With the hysteresis switch driven from trip, the switch let go as soon as trip began to rise, before the inverter had switched, so the fast corner asserted the reset only 37 mV under its release level (0.547 and 0.510 V). A 4 um detector, tried to make room for more hysteresis, put the fast corner's levels at 0.467 and 0.400 V, 36 mV above the register's working level (pgate deck at each corner, schematic). The detector went back to 1 um, and the switch is now driven from okb.
- A thin-oxide detector in moderate inversion, tried for levels that spread less over the corners, released the reset at 0.20 to 0.61 V on the slow ramps, with 2, 1 and 3 missed resets at typical, slow and fast (pgate deck, schematic). Its threshold lies under that of the PMOS load, so it won at low vdd_seq. The detector is thick oxide.
- At the crossing slow_bcs_hot (ss, 125 C, best-case passives, 1.08 V) the register works from 0.535 V, and the block of commit b1683d3 asserted the reset at 0.553 V, 18 mV above it (`signoff sim crossings/ullgate_crossings.toml pgate --corner slow_bcs_hot`, schematic). The thick-oxide threshold falls faster with temperature than the registers' working level. The divider was retuned for less hysteresis in commit 1f26af2, and the resistor load of the next note raised the hot levels further. The same command on commit 82b8e19 gives an assert level of 0.766 V against 0.540 V there.
- With a PMOS load, a dip with 50 ns edges at slow_bcs_cold left trip at -0.30 V and the delay node at 0.29 V while vdd_seq sat at 6 mV, because xctrip carried trip under ground and nothing pulled it back (a copy of the pgate deck that writes the inner nodes). On the way back up the level read as good from about 0.6 V, and only the partly charged delay held the reset, for 19 ns. The load is now an rhigh resistor, which pulls trip to vdd_seq at any voltage, and the reset after that dip lasts 53 ns.
- The bench's 1 ms run stopped with "timestep too small" where the detector switches: at slow with steps of up to 2 us, and at the crossings slow_bcs_cold and fast with steps of up to 0.5 us. The delay RC on ok made ok fall over about 0.5 us, so the detector switched slowly. The RC now has a driver of its own and the tap 24 fF to ground, but the fast corner still stopped once at 0.5 us. The run's step is held to 0.2 us, which costs about 10 s a corner, and all three corners and the five crossings then run through.
- After the level-sensing reset of ug_pgate was merged, the operating point of the pd bench failed ("source stepping failed", then "timestep too small" at the initial time point), because the detector's hysteresis gives it two states at DC. The bench now sets ug_pgate's nodes to their released state with .ic, as the sequencer's registers are, and the run converges. With vdd_seq now discharged within about 90 ns of pd, the leakage read at 0.4 to 0.5 us equals the read at 0.9 to 1 us within 1% (0.1789 and 0.1771 uA), and a copy of the bench with the clock left running through 0.5 us read 0.1790 uA against 0.1789 uA with it stopped (`signoff sim` of both copies at fast on commit df14e49 with the .ic lines for ug_pgate added, extracted ug_shunt). The bench then reads from 0.4 to 0.5 us and ends there, and took 2 min 39 s at fast beside the power-up leg.
- The route bench at slow took 7 min 4 s with four other runs on the machine, over the five minutes that one run may take. Its clock was a pulse source, whose four breakpoints a cycle restart the step small, about 110 time points a cycle. The clock reaches only the bridge into the co-simulated sequencer, so it is now built from raised-cosine edges in a behavioural source, which sets no breakpoint. The bridge then sees an edge at the first time point past its threshold, at most 1 ns late. The run at slow took 3 min 6 s and read the same route figures (misrouted 0, the lowest isolating-pair current 0.190 to 0.196 mA, the released pair off 6 ns after its release).
- The flow bench took 4 to 5 minutes with the 181 cells of the recovering sequencer. The detailed router spent 19 iterations, two minutes of them, on one Metal3 spacing fault between the clock pin at y = 91 um on the west edge and a VDD shape. The pin placer now leaves 85 to 97 um of the west edge free, and the router finishes in 4 iterations. The flow bench took 2 min 16 s with a setup slack of 7.165 ns and a hold slack of 0.123 ns, and the routed netlist was regenerated.
- The first whole CI run after these repairs failed twice at the slow corner. The power bench's operating point in power-down, with both rails up, failed outright ("source stepping failed"), and the wake, power and route benches reached theirs only through ngspice's transient fallback, around the new bias of the iref pin device in ug_ireg. The drive bench already ramps its rails from zero with pd high, and the wake, power and route benches now do the same over 20 ns. The model bench failed to fit the rail response at slow ("does not decay"), because the new ug_ireg answers a rising rail edge with a spike of about 6 uA the other way for a few ns before the decaying tail of 5 uA. The fit now takes the peak on the side of the tail, and the spike, which the model does not carry, is left out. At slow the model then reads 1.502% of ripple against the transistors' 1.527%.
- In the same CI run the route bench at slow took 323 s with eight runs on the machine, 60% of its 21,775 points inside the step pacer's windows. The pacer now runs from 22 to 30 ns after each tr edge and each state after the first toggle lasts 300 ns. The bench at slow then took 2 min 28 s beside the typical run (18,831 points) with the same figures, and its largest step over the first 5 ns of every gap was 7.5 ps.
- Core dips to 0.3 V with 5 ns edges gave no reset, or a short one, with the level sense of commit 82b8e19 (case R20 of the design review). The pgate bench with six such dips, bottoms of 5 to 50 ns (commit e282d46, `signoff sim signoff/ullgate.toml pgate --corner typical,slow,fast`, schematic), counted 2, 4 and 1 missed resets at typical, slow and fast. At slow the 5, 10 and 15 ns bottoms took vdd_seq to 0.541, 0.511 and 0.497 V, under the register's working level of 0.645 V, and seq_rst_n never fell. The 20 ns bottom gave 5.6 ns of reset. On the fast fall xctrip carried trip just under ground, and the 0.4 Mohm load took tens of ns to lift it past the first inverter, while vdd_seq stayed under the level for less than 10 ns. The detector is now 5 um wide on a load of about 90 kohm, which lifts trip within a few ns. It draws 8 to 24 uA from vdd_seq while released and nothing in power-down. The release level rose by 28 to 49 mV and the assert level by 26 to 43 mV over the corners.
- The same runs showed trips that cut the reset delay short. The delay node was cleared only while okb was high, so a trip of a few ns left it partly charged. At fast the dips with 10 to 50 ns bottoms gave 21 to 35 ns of reset against 42 ns after pd, and the 5 ns bottom, which stays above the working level there, gave a runt of 3.0 ns. okb now empties a small timing node (held), which an rhigh resistor refills once the level is back, and the delay driver, the delay's clear device and the reset output follow its inverse (clear). On the new block, clear outlasted okb by 3.5 to 11 ns, and the delay node was under 1 mV whenever clear fell, at the three corners and six crossings (a copy of the pgate deck with dips to 0.3 to 0.6 V and bottoms of 0 to 12 ns). The release after pd now comes 66, 107 and 45 ns after pd at typical, slow and fast, against 59, 94 and 42 ns before.
- A stretch set from ok through a PMOS, one stage shorter, was tried first. At slow a dip to 0.5 V with a 2 ns bottom set clear only part of the way, and the delay node stopped at 0.54 V, which is a runt reset (same copy of the deck). The set is now an NMOS driven from okb followed by an inverter, whose gain squares such marginal trips.
- The review's dip figures (0.594 to 0.617 V for bottoms of 12 to 18 ns at slow) came from dips of vdd alone. The pgate bench dips the rail of the chip's pd and clock drivers with vdd, as it does for its other dips. The header's gate then pulls pd down to -0.22 V during a 5 ns dip at slow, the header opens wider, and vdd_seq falls to 0.541 V against 0.657 V with that rail held (copies of the pgate deck on the block of commit 82b8e19).
- With the new block the bench's 1 ms run stopped at slow with "timestep too small" where the detector switches, with its steps held to 0.2 us. A copy of that run over 13 step limits from 0.12 to 0.3 us and 13 from 70 to 150 ns stopped 7 times in 78 runs at the three corners, always on the slow ramp or the slow dip. A reduced deck of ug_pgate alone on that ramp and dip at slow stopped at 12 of 154 step limits with the new block and at 9 of 154 with the block of commit 82b8e19, so the fault is not new. KLU, abstol from 1e-11 to 1e-9, reltol=1e-3, trtol=1, trapezoidal integration, 1 pF on vdd, and an ideal resistor in place of the header each still stopped at some limits. ngspice names vdd every time, also with the header replaced by a resistor, so that node is no guide. The run's step is now held to 0.15 us, at which the three corners and the eight crossings run through.
- A dropout sweep of the regulator before the rail-good detector (a copy of the drive deck whose vddio fell from the corner's value to 1.6 V over 20 us, schematic ug_ireg, extracted ug_shunt, commit 97af9c3) held the pair current within 3% down to 1.92 V at typical, 1.94 V at slow, 2.17 V at fast, 2.14 V at fast_hot_low, 2.30 V at slow_bcs_hot and 1.83 V at fast_wcs_cold. The current falls by about 1% at 2.4 to 2.8 V already, from line regulation, not from the pass device leaving saturation. The detector's falling level was placed above 2.3 V, and the railgood bench judges the pass device's headroom at the trip.
- The first rail-good detector was a Brokaw cell with a PMOS mirror load and a single NMOS-threshold stage behind it. On a 20 ns fall of vddio the mirror's gates lagged dsup and the cell's currents collapsed with the tap, so the output kept reading good until the rail reached the 1.5 V bottom, 60 to 100 ns after the fall began (a deck of the detector alone, eight crossings). With the mirror flipped and its gate held through an RC the trip came 10 to 20 ns after the fall, but the array saturated under the level and gave the level 300 to 450 mV of hysteresis of its own.
- The kit's mismatch library draws the area of each npn13G2 on its own, 10% at one sigma whatever its Nx. With Q1 as two Nx=2 devices and Q2 as four Nx=8 devices, 30 mismatch samples of the railgood bench at typical spread the rising level with a sigma of 63 mV. The cell is now four unit devices against 32, and the same run gives 24 mV.
- With 32 unit devices at about 0.2 uA each, the HBTs' base current loaded a 1 Mohm divider enough to pull the tap 40 mV down near the trip. The divider now carries about 20 uA.
- The npn13G2's low Early voltage left the mirror-loaded cell with a gain of about 8 from the tap to its output, so the following stage's offset, set by a 4:1 sink and a 1 Mohm pull-down, moved the level by 100 to 300 mV between the corners and in mismatch. The cell now has 100 kohm resistor loads, which follow dsup at once and keep both collectors clear of saturation, and the second stage is a pair with a mirror of 8 to 7, so that it switches within about 2% of the balance. 150 kohm loads saturated Q1 at 3.6 V and -40 C.
- The second stage's low level is its tail node, 1.3 to 1.7 V under dsup. At 125 C an inverter reading it never saw a low, so the fast corner's rising level came out at 2.90 V with 270 mV of hysteresis. A PMOS stage that switches a VSG under dsup, with a 1 Mohm resistor to ground, now reads it (rising level 2.61 to 2.79 V over ten corners and crossings).
- On a slow ramp at slow and at typical the balanced second stage, with only a weak PMOS as its default, read good at 1.1 to 1.8 V, where the cell has no current, and the late-rail bench saw ready high for up to 6.8 us with no bias. A 2 Mohm resistor from dsup now takes the output to not-good whenever the cell is idle.
- The detector drew its divider from the same switch as the cell. The inverters' crossbar current on a slow ramp pulled dsup, and so the tap, down as the output switched. The divider now has a switch of its own.
- On a dip with 20 ns edges the cell's current collapses with the rail, so the level alone tripped 30 to 70 ns after the fall. A PMOS between a copy of the rail held over 100 ns and vddio now forces not-good once the rail falls 0.7 to 1 V faster than about 8 V/us. Its first copy was held over 1 us and was still charging 1.5 us after power-up, so it did not act in the rail-dip bench. Its output also clears the restart delay and io_ok directly, because at slow the logic on a 1.5 V rail took 50 ns. The trip now comes 10 to 19 ns after the rail begins to fall.
- With vddio absent, io_ok pulsed high for a few ns as the header switched vdd_seq on, because the pull-up of its input needed that long to charge the node. A 14 fF capacitor from vdd_seq holds the node up with the rail.
- A restart delay of 0.15 pF let the internal enable rise 10 to 20 ns after a dip to 0 V, before the pin gate's bias had recovered, and the pair ended the rail-dip bench at 0.6 mA, drifting up through the pin gate's megohm filter. The delay capacitor is 0.49 pF. The planted fault restart_delay_cut keeps this case.
- In the rail-dip bench each d_cosim event, such as ready rising, cut the step and left a spike of one time point on the base currents, up to 0.502 mA at slow. The currents are judged on 1 ns means, as in the route bench. At the fast_wcs_cold crossing the rail-dip bench then read a settling of 683 ns and ready high for 2.2 ns after the trip, both set by one event. As ready rose, the pair's 1 ns mean jumped by 5%, and the current stood 0.7% low for about 30 ns after. The same kick came with a maximum step of 0.2 ns in place of 1 ns and with ready's bridge edges slowed from 50 ps to 0.5 ns, and it vanished in a run with ready left out of the analog circuit (settling 255 ns). ready drives nothing but its 1 Mohm load, so the kick comes from the simulator's handling of the bridge event and not from the macro. The rail-dip and late-rail benches now judge the pair current on its mean over one clock cycle (10 ns), as the route bench does, and the highest current still on 1 ns means. They also integrate the charges on the simulator's own time points before resampling them, so that no resampled point stands for 0.1 ns of ringing.
- The railgood bench with a step of up to 10 ns stopped with "timestep too small" in an off shunt HBT as the detector tripped, in 3 of 30 mismatch samples and at two crossings. Its step is held to 2 ns.
- With the rail-good detector in ug_ireg, the benches that start from an operating point with the macro enabled (sparam, loop, ripple, bias_loss, and the model bench's S-parameter runs) found none: dynamic and true gmin stepping, source stepping and ngspice's transient operating point all failed, at most corners and temperatures, where before the detector they converged at once. Runs of ug_ireg alone at an operating point (a deck outside the project) converged at once with the internal enable taken from en alone, with the detector off, or with the Brokaw cell's output held, and failed with the detector live. Neither a full set of nodesets, KLU, more iterations, rshunt, gmin or reltol settings, a transient operating point with ramped supplies, nor cascodes on the cell's collectors made every corner converge. The small-signal benches now hold the detector's delay node at the rail through a resistor of 1 ohm at DC and 1e15 ohm in the analysis, and check after the operating point that the detector's own output stands good (above 0.99 of vddio in every run so far). The ripple bench started the same node at the rail with .ic at first, which still failed with the schematic cell at typical. It now ramps both rails from zero with pd high and wakes the macro into TX before its read, like the wake bench, and checks that the detector stays good through the read. The model's ripple fit then took its levels from the whole rail, ramp included, and found no edge. It now takes them after the start of its window. The transient benches that ramp the rails from zero run the detector free.

- The kick at ready's bridge edge is the same VBIC drift that the handling bench found (Power handling, below). A copy of the rail-dip deck with qco = 0 on the four shunt HBTs and the pair judged again on 1 ns means read a settling of 255 ns, ready high for 1.0 ns after the trip and a peak of 0.4016 mA at fast_wcs_cold (`signoff sim crossings/ullgate_crossings.toml raildip --corner fast_wcs_cold`, commit 61495d1 with the copy's two changes), against 683 ns, 2.2 ns and 0.4203 mA with qco as in the kit. The step collapses to tens of fs at the bridge event, and the drift grows as the step shrinks. The transient benches other than the handling bench still run the kit's qco. There the drift raises peak currents and lengthens settling, so the rows that it touches read on the safe side, and the rail benches judge the pair on clock-cycle means.

## Model over frequency, temperature and a lost rail

The model now carries the rail response as a rational fit to an AC run from vddio to the on-pair current (benches/rail_ac.sp, 100 Hz to 10 GHz), the dropout as a DC sweep of vddio from 3.6 V down to 0.6 V (benches/rail_dc.sp), and the rail-good detector's levels and delays from a slow dip to 2.2 V (benches/rail_levels.sp). Every corner is fitted at -40, 27 and 125 C by `make model-params`, and the model interpolates between the fits.

- The model's ripple fell from 1.51% at 1 MHz to 0.88% at 100 MHz, while the transistors stay near 2% there. Its one step term, fitted at 1 MHz, had a 95 ns time constant and nothing faster. The AC run at slow shows why (`signoff sim signoff/ullgate.toml rail_ac --corner slow`, extracted ug_shunt, commit 7e0cae7). The response is 12.6 uA/V at DC, has a peak of 149 uA/V near 5 MHz and a notch near 18 MHz, and then rises again to 288 uA/V at 316 MHz and 606 uA/V at 1 GHz with a phase of -96 to -137 degrees, so the pair current answers each rail edge with a current of about -0.1 pF times dV/dt. A vector fit with 7 to 9 poles follows the AC run within 0.7% from 100 Hz to 5 GHz at every corner and temperature. Its transient answer to the 10 and 100 MHz square is within 3% of the transistors' at slow (2.205% and 2.172% against 2.248% and 2.216%, schematic of `benches/ripple_freq.sp` on the same commit).
- The spike comes from the level shifters of the isolating pair. Their outb node (onb1 to onb4 in ug_top) is held low only by xmn1, whose 1.08 V gate at slow gives 0.75 mS. The gate of the core-loss detector's PMOS xdetp (w=0.3u l=40u, on in this state) puts 38.9 fF between outb and vddio (operating point at slow). Above about 100 MHz outb therefore follows the rail, by 0.12 of a rail step at 316 MHz and 0.29 at 1 GHz, and the base driver xsw, whose gate it is, carries the edge into drv and the base. With 1 pF added from onb3 and onb4 to ground in a copy of the AC deck, the response at 1 GHz fell from 606 to 81 uA/V, and a copy of the 10 MHz ripple run read 1.154% against 2.248% (both at slow, extracted cell). The extracted cell does not change this. The AC run with `--schematic` reads 284 against 288 uA/V at 316 MHz and 563 against 606 uA/V at 1 GHz. We did not reproduce the earlier reading of 2.60% on the schematic against 1.53% with the extracted cell. The model carries the spike through its fast poles. The circuit is unchanged, and a smaller xdetp or a stronger hold on outb would cut the spike.
- The model took a 0 V rail as the nominal one and had no dropout (case R17 of the design review). It now refuses a rail that is not finite, and a rail that was never driven when the macro is enabled. It scales the wake-up by the DC sweep's current at the rail and holds its regulator off while its own copy of the rail-good detector reads not-good, with the fitted levels, the restart delay from the detector's rise to io_ok and the few ns from its fall to io_ok's fall. A lost rail takes both pairs under 0.1 mA, so both paths are made, which tests/test_model_bench.py checks at each corner. The DC sweep from 0 V found no operating point at slow, so it runs downward from 3.6 V and stops at 0.6 V, where the pair carries under 1 nA.
- The model bench fitted the wake-up to the same waveform that model_wakeup then compared it with, so that row could not fail (case R16). The shipped parameters now come from `make model-params`, and the model bench compares them with fresh transistor runs, among them a wake-up at 85 C that no fit has seen (model_wake_validation) and the ripple at 10 and 100 MHz (model_ripple_error).
- With reference_cap_size applied to a copy of commit 3ef06da, the model bench read 67.3 to 69.8% on model_wakeup, 66.7 to 69.8% on model_wake_validation and 26.4 to 42.5% on model_ripple_error over the three corners (`signoff sim signoff/ullgate.toml model --corner typical,slow,fast`, extracted ug_shunt). model_settle reads the shipped model alone and stays at 172.2 to 243.6 ns, so it no longer catches the fault. The fault entry now names model_wake_validation.
- The rail terms made the seq bench's Icarus run take 102 s against 16 s before. The model now skips them while the rail is steady and every state is within 1e-12 mA of rest, and the run takes 30 s with the same figures.

## Power handling bench

- The first handling deck started each power from the operating point. Its transient at -100 dBm, with no drive at all, moved the on pair's base current from 0.400 mA to 0.44 mA within 0.4 ps and took about 1.5 ns to return, with the on HBTs' substrate node going from 0.102 V to 0.014 V and back. The kick came at the first time point whatever the step limit (0.2 ps, 0.5 ps or free), so it is the start of the transient and not the drive. The deck now holds the source quiet for 210 cycles and then steps the power in one transient for each state.
- At reltol 1e-4 a -40 dBm drive read 3.3 dB less gain than the .ac analysis at the same operating point, and -20 dBm 0.4 dB less (early deck at typical, extracted ug_shunt). reltol 1e-5 brought them to 0.43 and 0.24 dB at 1.8 times the points, and 1e-6 stopped at the first time point. The sweep starts at -10 dBm and keeps the project's tolerance.
- With the power changed within 0.5 ps the TX run stopped at the 18 dBm step with "timestep too small" in the made path's off HBT at typical. Each change now takes one cycle, centred on a zero crossing.
- A behavioural source that took its mode from two brace parameters, `{long_run} * v(long) + {1 - long_run} * v(sweep)`, evaluated to a constant 1 in ngspice. The mode now comes from a source node.
- A reader test with the transient cut in half printed a P1dB of 10 dBm as a lower bound, because the last complete step was the top of what was left. The reader now requires the sweep to span -10 to 23 dBm and both states to be stepped alike.
- With the power changed over one cycle, the run at fast and -40 C still stopped with "timestep too small" in xq1 at the change from 20 to 23 dBm, and a run at typical and 27 C in xq1 at the change from 14 to 15 dBm. A step limit of 0.5 ps in place of 2 ps made the typical run stop earlier, in xq4 at the change from 12 to 14 dBm. This is not fixed yet. The runs at typical, slow and fast at 125 C and at typical and slow at -40 C ran through.

## Power handling: the transient's own drift

- The jolt at the start of every handling transient was ngspice's VBIC, not the macro. One saturated npn13G2 (Nx = 10, 0.4 mA into the base, collector grounded, emitter to ground through 25 ohm) left its own operating point with no drive at all. Its base went from 0.926 V to 0.874 V in 300 ps at a 0.2 ps step, to 0.904 V at 0.5 ps and settled at 0.918 V at 2 ps, and a 0.1 ps step stopped at the first time point. With the model's epi charge off (qco = 0, in place of 1e-18 C) the base stays at 0.926 V at every step. The bench now sets qco = 0 on the four shunt HBTs with altermod, before each state's run, and the reader fails a run whose base currents move by more than 1% before the drive. The 210 quiet cycles are gone.
- qco = 0 leaves the operating point and the S-parameters at 140 GHz of the macro unchanged (S21 -2.3372 dB and S31 -31.7269 dB with and without it, typical, 27 C, extracted ug_shunt). The transient at -10 dBm now reads 31.74 dB of isolation and 2.34 dB of loss at reltol 1e-5, where the drifting transient read 28.6 dB and 2.59 dB.
- The stops with "timestep too small" at fast -40 C (20 to 23 dBm) and typical 27 C (14 to 15 dBm) were the same drift. Every corner at -40, 27 and 125 C now runs through.
- At the project's reltol of 1e-4 the -10 dBm step still reads 0.04 to 0.09 dB under the .ac loss, while 0 and +10 dBm read within 0.05 dB. Taken as the reference, it put P1dB 0.1 dB high at typical 27 C against a run at reltol 1e-5 (18.59 against 18.45 dBm). The reader now takes the highest gain up to +10 dBm as the reference, which reads 18.50 dBm.
- A 5 ns long drive failed its own reader, which asked for at least 5 ns of plateau while the plateau starts after the one-cycle edge. The minimum is now 4.5 ns.

## Array sequencer ug_seq4

ug_seq4 wraps one ug_seq, so the four elements follow one tr, one pd, one io_ok and one wake-up. elem_en[3:0] passes a two-flop synchroniser, and the per-element outputs (elem_on, iso_tx and iso_rx of each element) are flip-flops whose inputs are the shared outputs ANDed with the synchronised enable. en, ready and every element pin are therefore one edge behind ug_seq, and the gap and the two cycles from the release to ready are kept exactly. A disabled element has elem_on, iso_tx and iso_rx low, so its leg carries no base current.

We chose the following behaviour for a radar controller, which reads ready as "every element it has enabled is routed and settled":

- ready covers the enabled elements only and stays low with none enabled, because nothing then passes.
- An element enabled while the array runs turns on its leg and the iso bit of the unselected branch on one edge, and ready falls on that edge. The element restarts the shared wake-up wait through a one-cycle low on ug_seq's io_ok input, so ready returns exactly 68 edges after the leg turns on at wake_sel = 0, with the new leg within 3%. The elements already on keep their pins, and a tr change during the wait is taken as during a lost rail. Holding ready high instead would let the controller transmit through an element whose isolation is still rising.
- An element disabled while routed drops its three pins on one edge, and ready is kept unless it was the last one.

Failures and fixes:

- The first run of the bench reported a disabled element drawing 0.39 mA in two scenarios. The watcher read the currents on the falling edge on which the scenario had just cleared elem_en, before the edge counter of that change was updated. It now reads 1 ps after the falling edge.

Results, all on commit 87ecf1b (logic simulation in Icarus with one real-number model per element at typical and 27 C, and the routed layout of the OpenROAD flow on ihp-sg13g2):

| Run | Result |
| --- | --- |
| `benches/seq4.sh` | 861 checks, failures = 0, unknown_outputs = 0, 2 min 9 s |
| `benches/seq4.sh` with tests/faults/elem_en_toggle.patch on a copy | failures = 291 |
| `flow/run_seq4.sh` (since folded into `flow/run.sh ug_seq4`) | setup slack 7.047 ns, hold slack 0.113 ns, 0 violations, 258 synthesised cells, 104 s on 2 cores |

The flow first read flow/timing.tcl through a copy that named flow/ug_seq4.sdc. flow/run.sh now takes the design as its argument and passes its constraints to flow/timing.tcl in FLOW_SDC. The restart flip-flop's path to ug_seq's io_ok clear is timed as a recovery check.

## ug_ireg4

All runs below used the extracted ug_shunt and the schematics of every other block, through a scratch configuration that includes signoff/ullgate.toml and adds the array benches. The intermediate circuits were uncommitted states of the branch on top of 532928c.

- The first legs were switched off by an NMOS switch in the drain. The disabled pass device went into the triode region, and its channel charge moved the shared gate by 0.2 V, so the other elements' base current moved by 21.6% at the edge (array_drive, typical). A disabled leg now keeps its current and steers it into a 1.6 kohm dump resistor, so its pass device stays in saturation.
- With the dump behind a second switch driven from ug_ls directly, the peak was still 13%. The shifter's weak pull-up made the closing switch late, and for a few ns both paths were open and the leg's drain rose to the rail. Each switch now has a driver that pulls up hard and down weakly, so the new path closes before the old one opens, and the peak fell to 2.5%.
- With the four leg gates wired straight to the master's pass gate, the loop's phase margin fell to 50.3, 54.6 and 46.9 degrees at typical, slow and fast (array_loop), against 67.2, 69.4 and 65.1 for the single macro (loop, same states). Each leg gate now sees the shared gate through a resistor.
- A first filter of 50 kohm with 0.49 pF from each leg gate to the rail gave 66.4, 68.9 and 62.5 degrees and 1.3% ripple at typical. At slow, though, the four capacitors loaded the master's gate, which fell at under 10 V/us against the single macro's 59 V/us (wake, slow). The amplifier wound up, the master undershot its gate by 0.4 V, and the on-devices peaked at 0.490 mA and settled in 413 ns (array_drive, slow). 200 kohm alone gives 66.7 and 62.7 degrees at slow and fast, 0.397 mA and 347 ns at slow, and 3.5% and 3.7% ripple at typical and slow.
- At slow the control buffers on vdd_seq crossed 0.5 V as the header closed, so the first rising edge of en read 50 ns. The drive bench now takes the last edge in a window.

## The array in CI

- The first CI run with the array (commit d8250a8) ran the three configurations side by side and took 23 min 15 s with 147 core-minutes, over the 20-minute aim. The array's share was about 65 core-minutes, above all its mismatch run (56 core-minutes, because many samples needed long gmin stepping to find their operating point, and two of them, sample 21 among them, found none after about 12 minutes) and its ripple bench (35 core-minutes, 530 s at slow). The array's configuration now sits in array/ outside CI, until its mismatch run finds every operating point and its benches fit the budget. On commit 99f9848, with ug_ireg's pass gate as its own port, the same 30 samples took 12.1 core-minutes and one of them (sample 1) still found no operating point (`signoff sim array/ug_array4.toml array_match --corner typical --samples 30 -j 8`).
- In the same run the single macro's sparam bench at fast and -40 C found no operating point ("Transient op failed"), where the run before on 9f1e8f8 had found one. ug_ireg's pass gate had been brought out through a second 10 ohm strap to a new port, which in ug_top was a node with nothing else on it. The port is now the pass-gate node vgp itself, so the single macro's netlist has no new element or node, and the same run finds its operating point again.

