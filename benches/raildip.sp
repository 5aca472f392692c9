Ullgate I/O rail dips with the macro enabled in the TX state
.include ../spice/ug_top.spice

* SUPPLIES
* vddio dips from the settled TX state, first to 1.5 V and then to 0 V, each with 20 ns edges
* and a 1 us bottom, and each after ready has risen. The core rail stays up.
.param t_dip1 = 1.5u
.param t_dip2 = 3.8u
.param t_edge = 20n
.param t_bottom = 1u
.param v_low1 = 1.5
vio vio_src 0 pwl(0 0 20n {vdd}
+ {t_dip1} {vdd} {t_dip1 + t_edge} {v_low1} {t_dip1 + t_edge + t_bottom} {v_low1} {t_dip1 + 2*t_edge + t_bottom} {vdd}
+ {t_dip2} {vdd} {t_dip2 + t_edge} 0 {t_dip2 + t_edge + t_bottom} 0 {t_dip2 + 2*t_edge + t_bottom} {vdd})
rio vio_src vddio 1
vcore core_src 0 pwl(0 0 20n {vcore})
rcore core_src vdd 1

* REFERENCE SINK
* The chip's bias block sits on a rail of its own that does not dip.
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
* Raised-cosine edges set no breakpoints, as in the route bench.
.func rise(x) {0.5 - 0.5*cos(pi*min(max(x, 0), 1))}
.func phase(t) {(t - 5n) - 10n*floor((t - 5n)/10n)}
bclk clk 0 v = {vcore} * u(time - 5n) * (rise(phase(time)/100p) - rise((phase(time) - 5n)/100p))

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

.save v(vddio) v(vdd) v(io_ok) v(ready) @r.xtop.xsw.xtl5a.r1[i] @r.xtop.xsw.xtl5b.r1[i] @r.xtop.xsw.xtl5c.r1[i] @r.xtop.xsw.xtl5d.r1[i]

.control
tran 0.1n 6u 0 1n
let ib1 = -@r.xtop.xsw.xtl5a.r1[i]
let ib2 = -@r.xtop.xsw.xtl5b.r1[i]
let ib3 = -@r.xtop.xsw.xtl5c.r1[i]
let ib4 = -@r.xtop.xsw.xtl5d.r1[i]
let tx_high = (ib1 + ib2 + abs(ib1 - ib2)) / 2
let rx_high = (ib3 + ib4 + abs(ib3 - ib4)) / 2
let any_high = (tx_high + rx_high + abs(tx_high - rx_high)) / 2
let pair = ib3 + ib4
let ready_hi = v(ready) gt 0.5 * v(vdd)
let io_hi = v(io_ok) gt 0.5 * v(vdd)
set wr_singlescale
set wr_vecnames
wrdata raildip.txt v(vddio) v(io_ok) v(ready) pair any_high

* EDGES
* The rail is back once it reaches 3.0 V, or its settled value where that is lower. Each
* dip's window runs from its start to 1 ns before the next one. The detector's trip is
* the fall of io_ok.
meas tran rail_top avg v(vddio) from=1.3u to=1.49u
let back_level = rail_top - 1m
if back_level gt 3.0
  let back_level = 3.0
end
meas tran pair_before avg pair from=1.3u to=1.49u
set pair_before = "$&pair_before"
set dip_start = ( 1.5e-6 3.8e-6 )
set dip_end = ( 3.799e-6 5.999e-6 )
set backs = ( )
set trips = ( )
set readies = ( )
set returns = ( )
foreach t_from $dip_start
  let t_back = -1
  let t_trip = -1
  let t_before = $t_from - 10n
  meas tran t_back when v(vddio)=$&back_level rise=1 from=$t_from
  meas tran t_trip when io_hi=0.5 fall=1 from=$t_from
  meas tran ready_before find ready_hi at=$&t_before
  let t_io = -1
  let t_rising = $t_from + 1.02u
  meas tran t_io when io_hi=0.5 rise=1 from=$&t_rising
  set returns = ( $returns "$&t_io" )
  set backs = ( $backs "$&t_back" )
  set trips = ( $trips "$&t_trip" )
  set readies = ( $readies "$&ready_before" )
end

* MEANS OVER ONE CLOCK CYCLE
* Each analog edge of the ready bridge sets the lines ringing and kicks the pair current by up
* to 20% for a few hundred ps and 1% for tens of ns, although ready drives nothing but its
* load resistor. A run with ready left out of the analog circuit shows no kick (design notes).
* The pair current is therefore judged on its mean over the last 10 ns, one clock cycle, as
* in the route bench, and the highest current on 1 ns means. The charges are integrated on
* the simulator's own time points before they are resampled every 0.1 ns.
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
let pb = $pair_before
let out = abs(m_pair / pb - 1) gt 0.03

let peak_ma = 0
let settle_ns = 0
let ready_trip_ns = 0
let ready_wrong_ns = 0
let k = 0
while k < 2
  let item = k + 1
  let t_from = $dip_start[$&item]
  let t_to = $dip_end[$&item]
  let t_back = $backs[$&item]
  let t_trip = $trips[$&item]
  let ready_before = $readies[$&item]
  let t_io = $returns[$&item]
  let io_ns = (t_io - t_back) * 1e9
  if t_io lt 0
    let io_ns = 1e4
  end
  let in_dip = (tl ge t_from) * (tl le t_to)
  let peak = vecmax(m_high * in_dip)
  let t_out = vecmax(out * in_dip * tl)
  let tail = (tl ge t_to - 100n) * in_dip
  let pair_end = mean(m_pair * tail) / mean(tail)
  let ready_end = vecmax(rdy * (tl ge t_to - 1n) * in_dip)
  let after_ns = (t_out - t_back) * 1e9
  if after_ns lt 0
    let after_ns = 0
  end
  * A rail that never came back, or a current that ends away from its value before the
  * dip, fails the row.
  if t_back lt 0
    let after_ns = 1e4
  end
  if abs(pair_end / pb - 1) gt 0.01
    let after_ns = 1e4
  end

  * READY
  * ready must have been high before the dip, stay low from the detector's trip until
  * the current is back within 3%, and rise again before the window ends.
  let between = (tl ge t_trip) * (tl le t_out)
  let dip_trip_ns = mean(rdy * between) * length(tl) * 0.1
  let dip_wrong_ns = mean(rdy * out * in_dip) * length(tl) * 0.1
  let trip_ns = (t_trip - t_from) * 1e9
  if t_trip lt 0
    let dip_trip_ns = 1e4
  end
  if ready_before lt 0.5
    let dip_trip_ns = 1e4
    let dip_wrong_ns = 1e4
  end
  if ready_end lt 0.5
    let dip_trip_ns = 1e4
    let dip_wrong_ns = 1e4
  end
  let dip_peak_ma = peak * 1e3
  let end_ma = pair_end * 1e3
  echo "dip $&k: back at $&t_back s, peak $&dip_peak_ma mA, pair $&end_ma mA at the end, within 3% $&after_ns ns after the return"
  echo "dip $&k: io_ok back $&io_ns ns after the rail reached its level"
  echo "dip $&k: detector trip $&trip_ns ns after the rail starts to fall, ready high $&dip_trip_ns ns between the trip and the current's return, $&dip_wrong_ns ns while the current was outside 3%"
  if dip_peak_ma gt peak_ma
    let peak_ma = dip_peak_ma
  end
  if after_ns gt settle_ns
    let settle_ns = after_ns
  end
  if dip_trip_ns gt ready_trip_ns
    let ready_trip_ns = dip_trip_ns
  end
  if dip_wrong_ns gt ready_wrong_ns
    let ready_wrong_ns = dip_wrong_ns
  end
  let k = k + 1
end
echo "peak_ma = $&peak_ma"
echo "settle_ns = $&settle_ns"
echo "ready_trip_ns = $&ready_trip_ns"
echo "ready_wrong_ns = $&ready_wrong_ns"
.endc
.end
