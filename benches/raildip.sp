Ullgate I/O rail dips with the macro enabled in the TX state
.include ../spice/ug_top.spice

* SUPPLIES
* vddio dips from the settled TX state, first to 1.5 V and then to 0 V, each with 20 ns edges
* and a 1 us bottom. The core rail stays up.
.param t_dip1 = 1u
.param t_dip2 = 3u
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
tran 1n 5u 0 2n
let ib1 = -@r.xtop.xtl5a.r1[i]
let ib2 = -@r.xtop.xtl5b.r1[i]
let ib3 = -@r.xtop.xtl5c.r1[i]
let ib4 = -@r.xtop.xtl5d.r1[i]
let tx_high = (ib1 + ib2 + abs(ib1 - ib2)) / 2
let rx_high = (ib3 + ib4 + abs(ib3 - ib4)) / 2
let any_high = (tx_high + rx_high + abs(tx_high - rx_high)) / 2
let pair = ib3 + ib4
set wr_singlescale
set wr_vecnames
wrdata raildip.txt v(vddio) v(io_ok) pair any_high

* DIPS
* The rail is back once it reaches 3.0 V, or its settled value where that is lower. Each
* dip's window runs from its start to 1 ns before the next one.
meas tran rail_top avg v(vddio) from=0.8u to=0.99u
let back_level = rail_top - 1m
if back_level gt 3.0
  let back_level = 3.0
end
meas tran pair_before avg pair from=0.8u to=0.99u
let dip_start = vector(2)
let dip_start[0] = 1u
let dip_start[1] = 3u
let dip_end = vector(2)
let dip_end[0] = 2.999u
let dip_end[1] = 4.999u
let peak_ma = 0
let settle_ns = 0
let k = 0
while k < 2
  let t_from = dip_start[k]
  let t_to = dip_end[k]
  let t_back = -1
  let t_out = -1
  meas tran t_back when v(vddio)=$&back_level rise=1 from=$&t_from
  meas tran peak max any_high from=$&t_from to=$&t_to
  let t_tail = t_to - 100n
  meas tran pair_end avg pair from=$&t_tail to=$&t_to
  let error = abs(pair / pair_before - 1)
  meas tran t_out when error=0.03 cross=last from=$&t_from to=$&t_to
  let after_ns = (t_out - t_back) * 1e9
  * A rail that never came back, or a current that ends away from its value before the
  * dip, fails the row.
  if t_back lt 0
    let after_ns = 1e4
  end
  if abs(pair_end / pair_before - 1) gt 0.01
    let after_ns = 1e4
  end
  let dip_peak_ma = peak * 1e3
  let end_ma = pair_end * 1e3
  echo "dip $&k: back at $&t_back s, peak $&dip_peak_ma mA, pair $&end_ma mA at the end, within 3% $&after_ns ns after the return"
  if dip_peak_ma gt peak_ma
    let peak_ma = dip_peak_ma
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
