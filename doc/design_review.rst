Design review
=============

The plan was reviewed before design work. Each finding below was accepted and the plan was changed. A second reading of the plan added case R1. A reading of the schematic macro's netlists and of the
benches' waveforms added R2 to R8, and the sequencer's self-checking bench added R9. A review of the signed-off macro added R10 to R17, each checked with a run of its own, and a review of the power-up and reference-pin repairs added R18 to R20, each run again before it became a repair. The last column names the bench or run that covers the finding. Where that bench does not exist yet, the finding is also on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A route criterion of "both pairs under half their current" flags every gap, where the current splits over four
       bases, and the state before wake-up.
     - blocks route
     - Both paths count as made only when all four HBTs carry under 0.1 mA at once, from the first rise of ready on.
       End-of-state checks keep 0.2 to 0.5 mA for the isolating pair and 1 uA for the passing pair.
     - route bench, rows route and route_typical
   * - DR2
     - At each toggle the discharged bypasses of the new pair share charge with vbase, and all four base currents stay
       under 0.1 mA for about 1 ns.
     - blocks route
     - A reservoir of at least 10 pF on vbase inside ug_ireg and a bypass of about 0.1 pF in each ug_shunt.
     - route bench, 10 ps step over the first 5 ns of each gap (held by a step pacer in the bench), lowest
       isolating-pair current printed per toggle
   * - DR3
     - A ground-referenced second stage holds the pass gate while a 1 ns rail edge moves its source, a 10 to 15%
       current step. The 25 kohm reference node lags the rail by about 5 ns.
     - blocks ripple
     - PMOS common-source second stage with its source on vddio, and about 2 pF from the reference node to vddio.
     - ripple bench at every corner
   * - DR4
     - About 20 sequencer flip-flops leak 2.3 to 2.5 uA at ff, 1.32 V and 125 C before any other leakage.
     - blocks powerdown_current
     - ug_pgate switches the sequencer supply off with an sg13_hv header and releases seq_rst_n about 50 ns after
       vdd_seq is up. pd gates every level-shifter input.
     - pd bench at the fast corner, whole macro on both supplies with the output buffers on vdd_seq. The run with the
       routed sequencer as kit transistors waits for the flow.
   * - DR5
     - At the slow corner and 125 C the off shunts with their stubs cost 1.0 dB and the isolated branch 1.2 dB, so the
       loss closes at 2.9 dB before extraction.
     - risks insertion_loss
     - Nx and the TL1, TL3 and TL5 impedances are sized at slow and 125 C first, and the bypass is a cap_rfcmim near
       series resonance.
     - sparam bench at every corner and temperature, and the line sweep in doc/line_sweep.md
   * - DR6
     - A 60 ohm rsil damping resistor drops 34 to 43 mV at 0.5 mA at 125 C. A short bench mirror sinks 10% more iref.
     - risks damping_drop
     - Damping resistor of 40 ohm or less at 27 C, and a long-channel iref mirror in every bench.
     - drive bench at every corner, and the crossing slow_hot_iref of ``make crossings`` (wcs resistors at 125 C,
       iref 10% high), which gave 18.8 mV at 0.437 mA on the schematic.
   * - DR7
     - The pass gate slews 1.5 to 1.8 V at about 8.6 V/us at the slow corner, so wake-up takes 250 to 290 ns, not 200.
     - risks settle, model_wakeup
     - The slew phase is budgeted, stage-two current is the knob, and the model carries a slew phase. The wake bench
       then showed a gate slew near 100 V/us, with the wake-up set by the reference node's time constant instead
       (design notes). The model carries a dead time, a current slew and that tail.
     - wake bench (settle_ns, pass-gate slew rate and swing), model bench (rows model_wakeup and model_settle), and
       the planted fault reference_cap_size.
   * - DR8
     - A pd pulse shorter than a clock cycle, or pd with the clock stopped, never reaches a synchronised-only state
       machine, so ready stays high.
     - risks sequencer_bench
     - pd resets every flip-flop of ug_seq asynchronously, its release is synchronised, tr is synchronised, and a tr
       change is taken once the running step ends. Built into the RTL.
     - seq bench, row sequencer_bench: a 3 ns pd pulse, pd with the clock stopped and restarted, and tr changed
       during the wake-up wait and during a gap, each around the real-number model.
   * - DR9
     - With vddio up before the core supply, the cross-coupled shifters start in random states.
     - minor
     - A weak always-on sg13_hv NMOS in each ug_ls holds its output low. Built into ug_ls.
     - supply bench, row supply_ramp_off at every corner: vddio ramps up with the core supply down, in both orders
       of ramps.
   * - R1
     - From the TX state the core supply is removed while vddio stays up. Both shifter inputs fall, the latch keeps its
       on state against the weak NMOS, and the isolating pair keeps its base current with pd unable to act.
     - blocks supply order
     - Each ug_ls has a core-loss detector on vddio (an NMOS gated by vdd against a long PMOS that conducts only in the
       on state), which turns on a clamp stronger than the latch load and flips the shifter off.
     - ls_supply bench and own row shifter_core_loss at every corner: ug_ls alone, vdd removed from the on state,
       output read low. supply bench, rows supply_ramp_off and supply_ramp_active: the whole macro loses each rail
       from the TX state. With the clamp taken out of a copy, one run at the typical corner read 0.40 mA on the RX
       pair after the core supply was lost.
   * - R2
     - Twenty registers toggling at 100 MHz on vdd_seq pulled it to 0.889 V at the slow corner, 0.956 V on average,
       through the 20 um header of ug_pgate. The flow times the logic at 1.08 V, and the route bench's co-simulated
       sequencer drew no supply current, so no bench loaded the header at slow.
     - risks flow timing
     - Header 200 um wide and 15 pF of decoupling on vdd_seq. The route bench loads vdd_seq with a kit resistor that
       draws the registers' mean current, so the shifters see the real high level.
     - power bench and own row sequencer_supply_drop at every corner (at most 50 mV). pd bench, row
       powerdown_current, for the wider header's leakage.
   * - R3
     - ready rose on the clock edge that released the outgoing pair, and that pair carried base current for about
       4 ns more at typical, so the selected port was still shorted while ready was high. The turn-off edge is set by
       the weak latch load of ug_ls, whose node also carries the core-loss detector's gate.
     - blocks route
     - ug_seq holds ready low for two cycles after the release. The edge itself is unchanged, so the core-loss hold
       of ug_ls stays as it was.
     - route bench, rows route and route_typical: a toggle whose released pair still carries over 1 uA (1 ns means,
       either sign) when ready rises counts as misrouted, and the time from the release to that point is printed
       per toggle. ls_supply and supply benches for the core-loss hold.
   * - R4
     - The supply bench raised en 1 us before iso_rx, which ug_seq never does. vbase charged toward the rail with no
       load and dumped into the bases when iso_rx rose, and the row read one sample 2 us later.
     - bench fault
     - en and iso_rx rise on one edge, as in ug_seq, and the bench prints the highest base current over each TX
       entry.
     - supply bench, rows supply_ramp_off and supply_ramp_active at every corner.
   * - R5
     - No estimated wire loads in ug_ls, on enl and enlb of ug_ireg (six gates), or on the en, iso_tx and iso_rx
       routes of ug_top.
     - minor
     - Estimated loads added to each.
     - every bench, through spice/ug_top.spice.
   * - R6
     - The pd bench only powered up into power-down with the clock stopped. Entry from the TX state, with 11.6 pF
       on vbase and live registers behind the header, was never run.
     - risks powerdown_current
     - The pd bench now also releases pd into TX and asserts it again from TX with the clock running. The row takes
       the higher of the two currents, the second read 3 us after pd.
     - pd bench at the fast corner, row powerdown_current.
   * - R7
     - ug_shunt's switch said under 0.1 V at 0.5 mA, where the line sweep records 0.35 to 0.48 V. The route bench
       said it took base current next to the base, but r6 of ug_tline sits next to the bypass (r1 is next to port
       a, the base). ug_pgate's delay resistor said about 32 kohm where b=1 gives about 62 kohm.
       Benches took base current in different sections.
     - minor
     - Comments mended. Every bench takes base current in r1, next to the base, where only the half-section
       capacitance at the base pin is added to it.
     - drive, ripple, wake, route, supply and pd benches.
   * - R8
     - Inside the pacer window every clock edge put about 0.15 mA spikes on the on bases in the route bench
       (typical, 1220 to 1260 ns), although the clock reaches the macro only through the bridge.
     - none, numerical
     - None. The spikes are numerical (design notes). State ends are judged on means over a clock cycle.
     - tests/cases/clock_edge.sp, one gap rerun with the clock running and held still, outside CI.
   * - R9
     - tr changed during the wake-up wait or a gap. ug_seq ended the step, raised ready for one cycle on the route
       that tr had left, then started the toggle, so a user reading ready saw the wrong port selected.
     - risks sequencer_bench
     - A count that runs out with a tr change pending starts the next gap at once, from the wake-up wait, the
       make step and the steady state alike.
     - seq bench, row sequencer_bench (checks "tr during the wake-up wait" and "tr during a gap"), and the
       planted fault gap_count_short.
   * - R10
     - On ug_pgate alone at typical with pd low, a 10 us core ramp left seq_rst_n at most 0.195 V under vdd_seq
       (0.600 V when vdd_seq crossed 0.6 V). The delay RC follows any ramp much slower than its time constant, so
       the registers were never reset, and the datasheet does not ask for pd high during power-up.
     - serious
     - A thick-oxide NMOS on a divider of vdd_seq holds seq_rst_n low until vdd_seq passes the release level, and
       the delay runs only from there. A fall about 10% below that level asserts the reset again at once. An NMOS
       gated by pd discharges vdd_seq in power-down, so every wake-up starts from zero.
     - pgate bench and own rows pgate_release_margin, pgate_missed_reset, pgate_assert_margin,
       pgate_assert_headroom and pgate_discharge at every corner: core ramps of 10 ns, 0.5 us, 10 us and 1 ms,
       dips to 0.3 V with 50 ns and 100 us edges and a pd pulse, against a kit register's working level at
       100 MHz from the same run. The RC block of commit 3931749 misses all five rows there.
       Logic half: ug_seq set en only in OFF, so registers that powered up in STEADY with en low held ready high with
       no shunt biased. ug_seq now sends every combination of state and outputs that it never makes to OFF, and
       its outputs are decoded from the next state. seq bench, rows sequencer_recovery and
       sequencer_recovery_cycles: ``benches/seq_recovery_tb.sv`` starts ug_seq from every register value with no
       reset.
   * - R11
     - While the regulator is off, xswref leaves iref to the chip's sink, which pulls the pin to ground. At enable
       the pin swings to about vddio - 0.5 V and takes that charge from the 1.9 pF on vref. The benches sank iref
       with a bare mirror of a few fF. With 2 pF on the pin the wake bench read 1.315 mA on the pair at slow (0.66 mA
       a device) and 509.5 ns.
     - blocks base_current, settle
     - iref leaves ug_ireg through a common-gate NMOS whose gate is referred to ground, so the pin holds its voltage
       while vref falls after enable and while the rail ripples. While en is low and pd is low, the drain of that
       device is held at the rail, so the pin reaches its working voltage before en. Every bench that sinks iref
       puts 2 pF on the pin.
     - wake bench, rows settle and base_current_peak_wake, and drive bench, row base_current_peak, each from
       power-down with 2 pF on the pin at every corner. Ripple and loop benches with the same load. ``make
       iref-sweep`` from 0 to 50 pF.
   * - R12
     - ug_tline gives Q = 20 at every impedance, so the line sweep chose 120 ohm stubs (TL3) and 100 ohm base stubs
       (TL5) partly because a narrow line cost nothing there.
     - minor
     - Fixed. The Q of each width as a TopMetal2 microstrip over Metal1 (``scripts/line_q.py``) is 10.9 at 120 ohm
       and 19.6 at 100 ohm at 125 C, and neither width can be drawn. With those Q the loss at slow and 125 C was
       2.944 dB. TL3 and TL5 are now 90 ohm with a 45 degree stub, which costs 0.039 dB with Q = 20 and gains
       0.228 dB with the scaled Q. Rows stay judged with Q = 20.
     - line sweep in doc/line_sweep.md (Line Q against width), and the sparam bench at every corner.
   * - R13
     - shifter_core_loss judged v(out), which drives nothing in ug_top, while the switches hang on outb. The bench
       also loaded out with a 30 um gate that ug_top does not have.
     - minor
     - Fixed. The ls_supply bench loads outb with the shunt cell's switch and pull-down and out with its wire, and
       the row judges how far outb is from vddio once the core supply is removed.
     - ls_supply bench, row shifter_core_loss at every corner.
   * - R14
     - The drive bench held the TX state, so base_current, damping_drop and base_current_mismatch judged the two
       devices of the RX pair alone.
     - risks base_current_mismatch
     - The drive bench holds the TX state and then the RX state after a 20 ns gap, and takes the worst of all four
       devices for base_max_ma and damp_max_mv.
     - drive bench, rows base_current, damping_drop and base_current_mismatch.
   * - R15
     - Stale figures and comments: the layout notes kept the first cell's RF table (d3 = 60) with no commit;
       ug_seq said the released pair takes about 15 ns (the route bench measured 6 ns); ug_ireg's Miller capacitor
       comment said a UGF of 12 to 19 MHz (about 10 MHz at slow with iref high); the datasheet's switching-time
       table said worst from tr but left out the clock phase.
     - minor
     - Fixed. The layout notes carry the RF table of the 90 ohm stubs with its runs, the comments give the measured
       figures, and the datasheet gives the switching time worst over the clock phase, 7.5 ns above the bench's.
     - doc/ug_shunt_layout.md, rtl/ug_seq.sv, spice/ug_ireg.spice, doc/datasheet.md.
   * - R16
     - model_wakeup compared the model with the settling of the very waveform that its tail was fitted to, so the row
       could not fail, and the sequencer bench used the typical corner's parameters everywhere. At slow the typical
       parameters read 182.6 ns against the transistors' 224.2 ns.
     - risks model_wakeup
     - Every corner is fitted at -40, 27 and 125 C by ``make model-params``, outside CI, and the model interpolates in
       temperature. The corner is a parameter of the model, and the sequencer bench names the one it uses. The rail
       response is fitted from an AC run from vddio to the pair current, in place of one 1 MHz step. In CI the model
       bench fits nothing and holds the shipped model against fresh transistor runs.
     - model bench, rows model_wake_validation (a wake-up at 85 C, which no fit saw, at most 15%), model_ripple_error
       (ripple at 10 and 100 MHz, at most 15%) and model_wakeup at every corner. Planted fault reference_cap_size.
   * - R17
     - The model took a 0 V rail as the nominal one and had no dropout, so a system simulation kept both pairs biased
       and the isolation when the I/O rail browned out.
     - risks the model's use
     - The rail is a required input, and a value that is not finite stops the simulation. The current follows the
       transistors' DC sweep of vddio, and the model carries the rail-good detector's levels with their hysteresis,
       the restart delay and io_ok's fall, which it gives as an output.
     - model tests in ``tests/test_model_bench.py`` (a rail at 0 V makes both paths at every corner, a rail inside
       the hysteresis never starts the macro, a rail that is not finite fails), from the fit runs of
       ``make model-params``.
   * - R18
     - From the settled TX state, vddio dips to 1.5 V with 20 ns edges and a 1 us bottom. The regulator restarts from a
       collapsed pin and pin gate, not through its enable path, and after the return the highest RX-pair device
       carried 1.073 mA at typical, 1.25 mA at fast and 0.88 mA at slow.
     - serious
     - A rail-good detector in ug_ireg (a Brokaw cell on a tap of vddio, with hysteresis, and a fast path for falls
       of tens of ns) holds the regulator's internal enable low while vddio is under its level and for a restart
       delay after it returns, so every restart runs the same path as a wake-up from power-down.
     - raildip bench, rows raildip_peak (dips to 1.5 V and to 0 V, at most 0.5 mA) and raildip_settle (within 3% at
       most 500 ns after the rail is back) at every corner, and railgood bench, rows railgood_rise_margin and
       railgood_hold at every corner and in 30 mismatch samples. Planted fault restart_delay_cut.
   * - R19
     - With the core up and en and iso_rx high, vddio ramps from zero in 100 ns or 2 us. The pin gate charged through
       its megohm filter with the bypass off, so the pair was within 3% only 4.85 and 6.06 us after the ramp began at
       slow, and ready was high throughout, also before the rail was up.
     - serious
     - The same detector. Its delayed rail-good level reaches ug_seq as io_ok, which reads low whenever vddio is
       absent. ug_seq raises ready only after io_ok has been high through the whole wake-up wait, and clears ready
       and starts the wait again whenever io_ok falls. The iso bits keep following tr.
     - raillate bench with ug_seq's RTL acting (rows raillate_settle, raillate_peak), raildip bench (row
       raildip_ready), and the io_ok cases of the seq bench.
   * - R20
     - ug_pgate at slow. Dips of vdd to 0.3 V with 5 ns edges and 12 to 18 ns bottoms took vdd_seq to 0.594 to 0.617 V,
       under the register's working level of 0.645 V, and seq_rst_n never fell. The trip node's capacitor pulled it
       under ground on the fall and its 0.4 Mohm load brought it back in tens of ns.
     - serious at slow
     - A faster level sense (a wider detector on about 90 kohm) and a clear that outlasts every trip, so the reset
       delay restarts from zero after any trip, however short.
     - pgate bench, row pgate_missed_reset with dips of 5 to 50 ns at every corner, beside the other pgate rows.

