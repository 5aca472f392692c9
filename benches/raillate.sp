Ullgate I/O rail ramped from zero after the core has enabled the macro
.include ../spice/ug_top.spice

* SUPPLIES
* The core is up and pd falls at 30 ns, so ug_seq has en and iso_rx high well before
* vddio, which stays at zero until 1 us and then ramps to its corner value in 100 ns.
* From 3 us it falls to zero again, and after 2 us there it ramps up in 100 us. One run
* holds both, because d_cosim does not start again after a reset.
vio vio_src 0 pwl(0 0 1u 0 1.1u {vdd} 3u {vdd} 3.02u 0 5u 0 105u {vdd})
rio vio_src vddio 1
vcore core_src 0 pwl(0 0 20n {vcore})
rcore core_src vdd 1

* REFERENCE SINK
vbias bias_sup 0 {vdd}
ibias bias_sup nbias 20u
xmb nbias nbias 0 0 sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr iref nbias 0 0 sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PIN LOAD
.include iref_pin.spice

* PINS
vpd pd_src 0 pwl(0 0 20n {vcore} 30n {vcore} 31n 0)
xbpd pd pd_src vdd 0 sg13g2_buf_2
vtr tr 0 {vcore}   $ TX selected

* CLOCK
* Raised-cosine edges set no breakpoints, as in the route bench. The clock runs for the
* first microsecond, in which ug_seq wakes into TX and raises en and iso_rx, and then only
* while io_ok is high and ready still low. Outside those spans ug_seq holds its state with
* or without edges (WAKE with the wait reloaded while io_ok is low, STEADY once ready is
* high, tr and pd steady), and a 100 us ramp clocked throughout would take 100,000 time
* points. Two 20 MHz sines on capacitors of their own, gated the same way, hold the step
* under about 1 ns while it runs, so that no clock phase is stepped over.
.func rise(x) {0.5 - 0.5*cos(pi*min(max(x, 0), 1))}
.func phase(t) {(t - 5n) - 10n*floor((t - 5n)/10n)}
.func above(x) {rise((x - 0.4*vcore)/(0.2*vcore))}
bgate gate 0 v = max(1 - rise((time - 1u)/2n), above(v(io_ok)) * (1 - above(v(ready))))
bclk clk 0 v = {vcore} * u(time - 5n) * v(gate) * (rise(phase(time)/100p) - rise((phase(time) - 5n)/100p))
bpa pace_a 0 v = v(gate) * sin(2*pi*20e6*time)
bpb pace_b 0 v = v(gate) * cos(2*pi*20e6*time)
cpa pace_a 0 1p
cpb pace_b 0 1p

* SEQUENCER
* ug_seq's RTL in d_cosim, as in the route bench, with the shortest gap and wake-up wait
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
xlseq vdd_seq 0 0 rppd w=1u l=56u   $ mean current of the sequencer's registers, as in the route bench

* MACRO
xtop ant tx rx vddio vdd 0 iref pd en iso_tx iso_rx vdd_seq seq_rst_n io_ok ug_top

.options klu
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

.save v(vddio) v(vdd) v(io_ok) v(ready) v(en) @r.xtop.xsw.xtl5a.r1[i] @r.xtop.xsw.xtl5b.r1[i] @r.xtop.xsw.xtl5c.r1[i] @r.xtop.xsw.xtl5d.r1[i]

.control
tran 0.1n 108u 0 20n
let ib1 = -@r.xtop.xsw.xtl5a.r1[i]
let ib2 = -@r.xtop.xsw.xtl5b.r1[i]
let ib3 = -@r.xtop.xsw.xtl5c.r1[i]
let ib4 = -@r.xtop.xsw.xtl5d.r1[i]
let tx_high = (ib1 + ib2 + abs(ib1 - ib2)) / 2
let rx_high = (ib3 + ib4 + abs(ib3 - ib4)) / 2
let any_high = (tx_high + rx_high + abs(tx_high - rx_high)) / 2
let pair = ib3 + ib4
let ready_hi = v(ready) gt 0.5 * v(vdd)

* RAMPS
* The rail is up once it reaches 3.0 V, or its final value where that is lower. The
* 100 ns ramp is judged from 0.9 to 2.999 us, the 100 us ramp from 4.9 to 108 us.
meas tran rail_top find v(vddio) at=107.9u
let up_level = rail_top - 1m
if up_level gt 3.0
  let up_level = 3.0
end
set up_level = "$&up_level"
set starts = ( 0.9e-6 4.9e-6 )
set ends = ( 2.999e-6 108e-6 )
set ups = ( )
set ios = ( )
set readies = ( )
foreach t_from $starts
  let t_up = -1
  let t_io = -1
  let t_ready = -1
  meas tran t_up when v(vddio)=$&up_level rise=1 from=$t_from
  meas tran t_io when v(io_ok)=0.6 rise=1 from=$t_from
  meas tran t_ready when v(ready)=0.6 rise=1 from=$t_from
  set ups = ( $ups "$&t_up" )
  set ios = ( $ios "$&t_io" )
  set readies = ( $readies "$&t_ready" )
end

* MEANS OVER ONE CLOCK CYCLE
* As in the rail-dip bench, the pair current is judged on 10 ns means and the highest current
* on 1 ns means, of charges integrated on the simulator's own time points, so that the kick at
* each edge of the ready bridge is left out.
let q_pair = integ(pair)
let q_high = integ(any_high)
linearize q_pair q_high ready_hi
let n = length(time)
let nm1 = n - 1
let nm11 = n - 11
let nm101 = n - 101
let tl = time[100,$&nm1]
let m_pair = (q_pair[100,$&nm1] - q_pair[0,$&nm101]) / 10n
let m_high = (q_high[100,$&nm1] - q_high[90,$&nm11]) / 1n
let rdy = ready_hi[100,$&nm1]

let peak_ma = 0
let settle_ns = 0
let ready_wrong_ns = 0
let k = 0
while k < 2
  let item = k + 1
  let t_from = $starts[$&item]
  let t_to = $ends[$&item]
  let t_up = $ups[$&item]
  let in_run = (tl ge t_from) * (tl le t_to)
  let tail = (tl ge t_to - 200n) * in_run
  let pair_final = mean(m_pair * tail) / mean(tail)
  let out = abs(m_pair / pair_final - 1) gt 0.03
  let t_out = vecmax(out * in_run * tl)
  let peak = vecmax(m_high * in_run)
  let wrong_ns = mean(rdy * out * in_run) * length(tl) * 0.1
  let ready_end = vecmax(rdy * (tl ge t_to - 1n) * in_run)
  let after_ns = (t_out - t_up) * 1e9
  if after_ns lt 0
    let after_ns = 0
  end
  if t_up lt 0
    let after_ns = 1e4
  end
  let final_ma = pair_final * 1e3
  if final_ma lt 0.7
    let after_ns = 1e4
  end
  * ready must have risen by the end of each ramp's window.
  if ready_end lt 0.5
    let wrong_ns = 1e4
  end
  let run_peak_ma = peak * 1e3
  echo "ramp $&k: rail at $up_level V at $ups[$&item] s, io_ok at $ios[$&item] s, ready at $readies[$&item] s, pair $&final_ma mA at the end, within 3% $&after_ns ns after the rail, peak $&run_peak_ma mA, ready high $&wrong_ns ns while the current was outside 3%"
  if run_peak_ma gt peak_ma
    let peak_ma = run_peak_ma
  end
  if after_ns gt settle_ns
    let settle_ns = after_ns
  end
  if wrong_ns gt ready_wrong_ns
    let ready_wrong_ns = wrong_ns
  end
  let k = k + 1
end
echo "peak_ma = $&peak_ma"
echo "settle_ns = $&settle_ns"
echo "ready_wrong_ns = $&ready_wrong_ns"
.endc
.end
