Ullgate routing with the sequencer acting: pd release, then TX, RX, TX, RX
.include ../spice/ug_top.spice

* SUPPLIES
* Ramped from zero with pd high, since an operating point in power-down with both
* rails up converged only through ngspice's transient fallback
vio vio_src 0 pwl(0 0 20n {vdd})
rio vio_src vddio 1
vcore core_src 0 pwl(0 0 20n {vcore})
rcore core_src vdd 1

* REFERENCE SINK
vbias bias_sup 0 pwl(0 0 20n {vdd})   $ bench supply of the reference
ibias bias_sup nbias 20u
xmb nbias nbias 0 0 sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ long channel, flat at any iref voltage
xmr iref nbias 0 0 sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PIN LOAD
.include iref_pin.spice

* RF PORTS
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

* PINS
vpd pd_src 0 pwl(0 0 20n {vcore} 30n {vcore} 31n 0)
xbpd pd pd_src vdd 0 sg13g2_buf_2
.param tog1=1002n tog2=1302n tog3=1602n
vtr tr 0 pwl(0 {vcore} {tog1} {vcore} {tog1+1n} 0 {tog2} 0 {tog2+1n} {vcore} {tog3} {vcore} {tog3+1n} 0)

* STEP PACER
* The gap of each toggle must be resolved in 10 ps steps. A PWL with corners
* every 10 ps, or an abrupt pacer, cuts the step to femtoseconds at its first
* corner, where the HBT's charge error estimate runs away ("timestep too
* small"). Instead two 3 GHz sines in quadrature, each on its own capacitor
* and connected to nothing else, run from 22 to 30 ns after each tr edge; the
* truncation-error control then holds the step near 4 ps in that window, which
* covers the first 5 ns of the sequencer's gap, 23 to 24 ns after the edge.
* Their envelope rises and falls over 2 ns so that no step is cut abruptly.
* They load no node of the macro; the step check below still measures the
* steps that were taken, so a gap that moves out of the window fails.
.param fpace=3e9
.func rise(x) {0.5 - 0.5*cos(pi*min(max(x, 0), 1))}
.func gate(t, t0) {rise((t - t0 - 20n)/2n) * rise((t0 + 32n - t)/2n)}
.func pwin(t) {gate(t, tog1) + gate(t, tog2) + gate(t, tog3)}
bpa pace_a 0 v = pwin(time) * sin(2*pi*fpace*(time - tog1))
bpb pace_b 0 v = pwin(time) * cos(2*pi*fpace*(time - tog1))
cpa pace_a 0 1p
cpb pace_b 0 1p

* CLOCK
* A pulse source puts four breakpoints in every cycle, and the step restarts
* small at each, about 110 time points a cycle. The clock reaches only the
* bridge into the sequencer, so raised-cosine edges, which set no breakpoint,
* serve as well. The bridge sees an edge at the first time point past its
* threshold, at most one step (1 ns) late, which the pacer window allows for.
.func phase(t) {(t - 5n) - 10n*floor((t - 5n)/10n)}
bclk clk 0 v = {vcore} * u(time - 5n) * (rise(phase(time)/100p) - rise((phase(time) - 5n)/100p))

* SEQUENCER
* gap_sel and wake_sel are tied low for a gap of 2 and a wait of 64 cycles.
* One threshold for the bridge, because an unknown state between two thresholds
* reaches Icarus as a second rising edge of the clock.
.model to_logic adc_bridge(in_low={0.5*vcore} in_high={0.5*vcore} rise_delay=10p fall_delay=10p)
.model to_core dac_bridge(out_low=0 out_high={vcore} t_rise=50p t_fall=50p)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/ug_seq_cosim.vvp"]
ain [clk seq_rst_n pd io_ok tr 0 0 0 0] [dclk drst dpd dio_ok dtr dgap1 dgap0 dwake1 dwake0] to_logic
aseq [dclk drst dpd dio_ok dtr dgap1 dgap0 dwake1 dwake0] [den diso_tx diso_rx dready] sequencer
aout [den diso_tx diso_rx dready] [en_c iso_tx_c iso_rx_c ready] to_core
xben en en_c vdd_seq 0 sg13g2_buf_2
xbtx iso_tx iso_tx_c vdd_seq 0 sg13g2_buf_2
xbrx iso_rx iso_rx_c vdd_seq 0 sg13g2_buf_2
rready ready 0 1meg

* SEQUENCER LOAD ON VDD_SEQ
* d_cosim draws no supply current, so a kit resistor of about 15 kohm draws from
* vdd_seq the mean current of twenty registers toggling at every clock edge (70
* to 100 uA over the corners), and the buffers' high level carries the header's
* drop. Clocked kit cells there held every step near 5 ps and ran 12 times
* slower. The clock-edge dip of vdd_seq is judged in the power bench.
xlseq vdd_seq 0 0 rppd w=1u l=56u

xtop ant tx rx vddio vdd 0 iref pd en iso_tx iso_rx vdd_seq seq_rst_n io_ok ug_top

.options klu

.control
save v(tr) v(ready) v(iso_tx) v(iso_rx) v(xtop.xsw.b1) v(xtop.xsw.b2) v(xtop.xsw.b3) v(xtop.xsw.b4) @r.xtop.xsw.xtl5a.r1[i] @r.xtop.xsw.xtl5b.r1[i] @r.xtop.xsw.xtl5c.r1[i] @r.xtop.xsw.xtl5d.r1[i]
tran 100p 1.9u 0 1n

* BASE CURRENTS
* Taken in the first section of each TL5 ladder, next to the base
let ib1 = -@r.xtop.xsw.xtl5a.r1[i]
let ib2 = -@r.xtop.xsw.xtl5b.r1[i]
let ib3 = -@r.xtop.xsw.xtl5c.r1[i]
let ib4 = -@r.xtop.xsw.xtl5d.r1[i]

* WAVEFORMS FOR THE SWITCHING TIME
* A released base's current says little about its loss while the driver's pull-down is still
* turning on, so the base voltages are written too.
let vb1 = v(xtop.xsw.b1)
let vb2 = v(xtop.xsw.b2)
let vb3 = v(xtop.xsw.b3)
let vb4 = v(xtop.xsw.b4)
set wr_singlescale
set wr_vecnames
wrdata route_wave.txt v(tr) v(ready) ib1 ib2 ib3 ib4 vb1 vb2 vb3 vb4

let tx_pair = (ib1 + ib2 - abs(ib1 - ib2)) / 2
let rx_pair = (ib3 + ib4 - abs(ib3 - ib4)) / 2
let tx_high = (ib1 + ib2 + abs(ib1 - ib2)) / 2
let rx_high = (ib3 + ib4 + abs(ib3 - ib4)) / 2
let any_high = (tx_high + rx_high + abs(tx_high - rx_high)) / 2

* STEP TIMES
* A step that never came keeps the negative start value and fails the run below.
let t_ready = -1
let t_gap1 = -1
let t_gap2 = -1
let t_gap3 = -1
let t_set1 = -1
let t_set2 = -1
let t_set3 = -1
let t_rel1 = -1
let t_rel2 = -1
let t_rel3 = -1
meas tran t_ready when v(ready)=0.5 rise=1
meas tran t_gap1 when v(ready)=0.5 fall=1
meas tran t_gap2 when v(ready)=0.5 fall=2
meas tran t_gap3 when v(ready)=0.5 fall=3
meas tran t_set1 when v(ready)=0.5 rise=2
meas tran t_set2 when v(ready)=0.5 rise=3
meas tran t_set3 when v(ready)=0.5 rise=4
meas tran t_rel1 when v(iso_rx)=0.6 fall=1
meas tran t_rel2 when v(iso_tx)=0.6 fall=1
meas tran t_rel3 when v(iso_rx)=0.6 fall=2
let t_end = 1.899u
let state_end = vector(4)
let state_end[0] = t_gap1 - 1n
let state_end[1] = t_gap2 - 1n
let state_end[2] = t_gap3 - 1n
let state_end[3] = t_end
let gap_start = vector(3)
let gap_start[0] = t_gap1
let gap_start[1] = t_gap2
let gap_start[2] = t_gap3
let gap_end = vector(3)
let gap_end[0] = t_set1
let gap_end[1] = t_set2
let gap_end[2] = t_set3
let release = vector(3)
let release[0] = t_rel1
let release[1] = t_rel2
let release[2] = t_rel3
let window_end = vector(3)
let window_end[0] = t_gap2
let window_end[1] = t_gap3
let window_end[2] = t_end

* STATES
* TX passes in states 1 and 3, RX in states 2 and 4
let misrouted = 0
let missing = (t_ready lt 0) + (t_gap1 lt 0) + (t_gap2 lt 0) + (t_gap3 lt 0) + (t_set1 lt 0) + (t_set2 lt 0) + (t_set3 lt 0) + (t_rel1 lt 0) + (t_rel2 lt 0) + (t_rel3 lt 0)
if missing > 0
  let misrouted = misrouted + 10
  echo "the sequencer missed $&missing of its steps"
end
let n = length(time)
let step = time[1,n-1] - time[0,n-2]
let k = 0
* Base currents at a state's end are means over its last clock cycle. Each
* clock edge is a breakpoint that cuts the step, and that alone sets off a
* numerical ringing of the ladder currents, up to 0.15 mA on an on base and a
* few uA on an off base, so a single sample would judge that ringing.
while k < 4
  let at_end = state_end[k]
  let cycle_start = at_end - 10n
  meas tran q1 avg ib1 from=$&cycle_start to=$&at_end
  meas tran q2 avg ib2 from=$&cycle_start to=$&at_end
  meas tran q3 avg ib3 from=$&cycle_start to=$&at_end
  meas tran q4 avg ib4 from=$&cycle_start to=$&at_end
  if k - 2*floor(k/2) = 0
    let iso_a = q3
    let iso_b = q4
    let pass_a = q1
    let pass_b = q2
  else
    let iso_a = q1
    let iso_b = q2
    let pass_a = q3
    let pass_b = q4
  end
  let wrong = (iso_a lt 0.2m) + (iso_a gt 0.5m) + (iso_b lt 0.2m) + (iso_b gt 0.5m) + (abs(pass_a) gt 1u) + (abs(pass_b) gt 1u)
  if wrong > 0
    let misrouted = misrouted + 1
    echo "state $&k misrouted at its end: $&q1 $&q2 $&q3 $&q4 A"
  end
  let k = k + 1
end

* TOGGLES
* Both paths count as made when every base is under 0.1 mA at once, from the
* first ready onward. Each gap must also have been resolved in 10 ps steps
* over its first 5 ns (the step pacer above), else it counts as a fault.
let k = 0
while k < 3
  let from = gap_start[k]
  let upto = window_end[k]
  if k = 0
    let from = t_ready
  end
  let inside = (time ge from) * (time lt upto)
  let made = vecmax(inside * (any_high lt 0.1m))
  let early = gap_start[k]
  let late = early + 5n
  let fine = (time[0,n-2] ge early) * (time[0,n-2] lt late)
  let coarse = vecmax(fine * step)
  if made > 0
    let misrouted = misrouted + 1
    echo "toggle $&k made both paths at once"
  end
  if coarse > 10.5p
    let misrouted = misrouted + 1
    echo "toggle $&k was not resolved in 10 ps steps: $&coarse s"
  end
  let from = gap_start[k]
  let upto = release[k]
  if k - 2*floor(k/2) = 0
    meas tran low min rx_pair from=$&from to=$&upto
    let out_a = ib3
    let out_b = ib4
  else
    meas tran low min tx_pair from=$&from to=$&upto
    let out_a = ib1
    let out_b = ib2
  end

  * The pair released at the end of the gap must be off before ready rises.
  * Its base current reverses for a few ns while the pull-down removes the
  * stored charge, so both signs count. Means over 1 ns keep the clock-edge
  * ringing out. They are weighted by the steps, because a step can be as long
  * as the window, where meas avg finds no interval and fails. A
  * release that was not found is already counted above, and is not searched.
  let start_a = out_a[0,n-2] * step
  let start_b = out_b[0,n-2] * step
  let t_off = release[k]
  let w_start = release[k]
  let w_last = gap_end[k] + 10n
  if release[k] lt 0
    let t_off = w_last
    let w_start = w_last
  end
  while w_start < w_last
    let w_end = w_start + 1n
    let inside = (time[0,n-2] ge w_start) * (time[0,n-2] lt w_end)
    let span = mean(inside * step) + 1e-30
    let mean_a = mean(inside * start_a) / span
    let mean_b = mean(inside * start_b) / span
    if (abs(mean_a) gt 1u) + (abs(mean_b) gt 1u) > 0
      let t_off = w_end
    end
    let w_start = w_end
  end
  let off_ns = (t_off - release[k]) * 1e9
  let margin_ns = (gap_end[k] - t_off) * 1e9
  if t_off > gap_end[k]
    let misrouted = misrouted + 1
    echo "toggle $&k made its path after ready"
  end
  let k = k + 1
  let low_ma = low * 1e3
  echo "iso_min_ma_$&k = $&low_ma"
  echo "release_to_off_ns_$&k = $&off_ns"
  echo "off_before_ready_ns_$&k = $&margin_ns"
end

echo "misrouted = $&misrouted"
.endc
.end
