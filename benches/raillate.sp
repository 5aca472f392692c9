Ullgate I/O rail ramped from zero after the core has enabled the macro
.include ../spice/ug_top.spice

* SUPPLIES
* The core is up and pd falls at 40 ns. vddio stays at zero until t_io and then ramps to its
* corner value in t_ramp. Run 0 ramps in 100 ns and run 1 in 100 us.
.param t_io = 1u
.param t_ramp = 100n
vio vio_src 0 pwl(0 0 {t_io} 0 {t_io + t_ramp} {vdd})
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

* CONTROLS, TX STATE
vlow low_src 0 0
vpd pd_src 0 pwl(0 0 20n {vcore} 40n {vcore} 41n 0)
xbpd pd pd_src vdd 0 sg13g2_buf_2
ven en_src 0 pwl(0 0 100n 0 101n {vcore})
xben en en_src vdd_seq 0 sg13g2_buf_2
xbtx iso_tx low_src vdd_seq 0 sg13g2_buf_2
xbrx iso_rx en_src vdd_seq 0 sg13g2_buf_2

* MACRO
xtop ant tx rx vddio vdd 0 iref pd en iso_tx iso_rx vdd_seq seq_rst_n io_ok ug_top
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

.save v(vddio) v(io_ok) @r.xtop.xtl5a.r1[i] @r.xtop.xtl5b.r1[i] @r.xtop.xtl5c.r1[i] @r.xtop.xtl5d.r1[i]

.control
compose ramps values 100n 100u
compose stops values 3u 103u
compose max_steps values 2n 20n
let peak_ma = 0
let settle_ns = 0
let k = 0
while k < 2
  let ramp_now = ramps[k]
  alterparam t_ramp = $&ramp_now
  reset
  let stop_now = stops[k]
  let max_now = max_steps[k]
  tran 1n $&stop_now 0 $&max_now
  let ib1 = -@r.xtop.xtl5a.r1[i]
  let ib2 = -@r.xtop.xtl5b.r1[i]
  let ib3 = -@r.xtop.xtl5c.r1[i]
  let ib4 = -@r.xtop.xtl5d.r1[i]
  let tx_high = (ib1 + ib2 + abs(ib1 - ib2)) / 2
  let rx_high = (ib3 + ib4 + abs(ib3 - ib4)) / 2
  let any_high = (tx_high + rx_high + abs(tx_high - rx_high)) / 2
  let pair = ib3 + ib4

  * The rail is up once it reaches 3.0 V, or its final value where that is lower. The final
  * current is the mean of the last 200 ns.
  let t_last = stop_now - 1n
  meas tran rail_top find v(vddio) at=$&t_last
  let up_level = rail_top - 1m
  if up_level gt 3.0
    let up_level = 3.0
  end
  let t_up = -1
  let t_out = -1
  meas tran t_up when v(vddio)=$&up_level rise=1
  let t_tail = stop_now - 200n
  meas tran pair_final avg pair from=$&t_tail to=$&stop_now
  meas tran peak max any_high from=0 to=$&stop_now
  let error = abs(pair / pair_final - 1)
  meas tran t_out when error=0.03 cross=last from=1u to=$&stop_now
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
  let run_peak_ma = peak * 1e3
  echo "ramp $&k: rail at $&up_level V at $&t_up s, pair $&final_ma mA at the end, within 3% $&after_ns ns after it, peak $&run_peak_ma mA"
  if run_peak_ma gt peak_ma
    let peak_ma = run_peak_ma
  end
  if after_ns gt settle_ns
    let settle_ns = after_ns
  end
  let k = k + 1
end
echo "peak_ma = $&peak_ma"
echo "settle_ns = $&settle_ns"
.endc
.end
