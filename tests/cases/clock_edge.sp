Ullgate on-base current at clock edges that reach no node of the macro
.include ../../spice/ug_top.spice

* SUPPLIES
vio vio_src 0 {vdd}
rio vio_src vddio 1
vcore core_src 0 {vcore}
rcore core_src vdd 1

* REFERENCE SINK
vbias bias_sup 0 {vdd}
ibias bias_sup nbias 20u
xmb nbias nbias 0 0 sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr iref nbias 0 0 sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PIN LOAD
.include ../../benches/iref_pin.spice

* RF PORTS
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

* CONTROLS
* TX state, then a gap from 423 to 443 ns into the RX state. The edges miss the clock's.
vlow low_src 0 0
vhigh high_src 0 {vcore}
vtx tx_src 0 pwl(0 0 423n 0 423.1n {vcore})
vrx rx_src 0 pwl(0 {vcore} 443n {vcore} 443.1n 0)
xbpd pd low_src vdd 0 sg13g2_buf_2
xben en high_src vdd_seq 0 sg13g2_buf_2
xbtx iso_tx tx_src vdd_seq 0 sg13g2_buf_2
xbrx iso_rx rx_src vdd_seq 0 sg13g2_buf_2

* CLOCK
* As in the route bench, but it drives a resistor alone. A start after the end
* of the run holds it still.
.param clock_start=5n
vclk clk 0 pulse(0 {vcore} {clock_start} 100p 100p 4.9n 10n)
rclk clk 0 1meg

* STEP PACER, the route bench's, from 410 to 450 ns
.param fpace=8e9 tpace=400n
.func rise(x) {0.5 - 0.5*cos(pi*min(max(x, 0), 1))}
.func gate(t, t0) {rise((t - t0 - 10n)/2n) * rise((t0 + 50n - t)/2n)}
bpa pace_a 0 v = gate(time, tpace) * sin(2*pi*fpace*(time - tpace))
bpb pace_b 0 v = gate(time, tpace) * cos(2*pi*fpace*(time - tpace))
cpa pace_a 0 1p
cpb pace_b 0 1p

xtop ant tx rx vddio vdd 0 iref pd en iso_tx iso_rx vdd_seq seq_rst_n io_ok ug_top

.control
foreach start 5n 1u
  alterparam clock_start=$start
  reset
  save @r.xtop.xsw.xtl5c.r1[i] @r.xtop.xsw.xtl5c.r6[i] @r.xtop.xsw.xtl5d.r1[i]
  tran 100p 470n 0 1n
  let ib3 = -@r.xtop.xsw.xtl5c.r1[i]
  let ib3_bypass = -@r.xtop.xsw.xtl5c.r6[i]
  let rx_pair = (ib3 - @r.xtop.xsw.xtl5d.r1[i] - abs(ib3 + @r.xtop.xsw.xtl5d.r1[i])) / 2
  * one clock cycle of the TX state, edges at 415 and 420 ns, taken next to
  * the base and next to the bypass
  meas tran on_max max ib3 from=412n to=422n
  meas tran on_min min ib3 from=412n to=422n
  meas tran on_mean avg ib3 from=412n to=422n
  let on_pp_ma = (on_max - on_min) * 1e3
  meas tran far_max max ib3_bypass from=412n to=422n
  meas tran far_min min ib3_bypass from=412n to=422n
  let bypass_pp_ma = (far_max - far_min) * 1e3
  let on_mean_ma = on_mean * 1e3
  * the gap
  meas tran gap_low min rx_pair from=423n to=443n
  let gap_low_ma = gap_low * 1e3
  echo "clock_start $start on_pp_ma = $&on_pp_ma"
  echo "clock_start $start on_mean_ma = $&on_mean_ma"
  echo "clock_start $start bypass_pp_ma = $&bypass_pp_ma"
  echo "clock_start $start gap_low_ma = $&gap_low_ma"
end
.endc
.end
