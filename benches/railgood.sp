Ullgate rail-good levels of the regulator against its hold range
.include ../spice/ug_top.spice

* SUPPLIES
* From the settled TX state, vddio falls to 2.2 V in 2.5 us and rises back in 2.5 us, at
* most 0.56 V/us, slow against the detector's response of about 20 ns.
vio vio_src 0 pwl(0 0 20n {vdd} 1u {vdd} 3.5u 2.2 6u {vdd})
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

.save v(vddio) v(xtop.xreg.good) v(xtop.xreg.dsup) @r.xtop.xsw.xtl5c.r1[i] @r.xtop.xsw.xtl5d.r1[i]
.save @n.xtop.xreg.xpass.nsg13_hv_pmos[vds] @n.xtop.xreg.xpass.nsg13_hv_pmos[vdss]

.control
* A step of 10 ns stopped three of 30 mismatch samples with "timestep too small" in an
* off shunt HBT as the detector tripped, so it is held to 2 ns.
let t_turn = 3.5u
let t_stop = 6u
tran 1n 6u 0 2n
let pair = -@r.xtop.xsw.xtl5c.r1[i] - @r.xtop.xsw.xtl5d.r1[i]
let headroom = @n.xtop.xreg.xpass.nsg13_hv_pmos[vds] - @n.xtop.xreg.xpass.nsg13_hv_pmos[vdss]
let good_x = v(xtop.xreg.good) - 0.5 * v(xtop.xreg.dsup)

* LEVELS
* A level that never came keeps its start value, which fails its row.
let t_fall = -1
let t_rise = -1
meas tran t_fall when good_x=0 fall=1 from=0.9u to=$&t_turn
meas tran t_rise when good_x=0 rise=1 from=$&t_turn to=$&t_stop
let fall_v = 0
let rise_v = 10
if t_fall gt 0
  meas tran fall_at find v(vddio) at=$&t_fall
  let fall_v = fall_at
end
if t_rise gt 0
  meas tran rise_at find v(vddio) at=$&t_rise
  let rise_v = rise_at
end

* HOLD MARGIN
* The pass device's headroom and the pair current 20 ns before the falling trip tell how
* far the regulator still was from losing its current.
meas tran pair_start avg pair from=0.8u to=0.99u
let t_before = t_fall - 20n
let hold_mv = -1e3
let pair_drop_pct = 100
if t_fall gt 0
  meas tran head_at find headroom at=$&t_before
  meas tran pair_at find pair at=$&t_before
  let hold_mv = head_at * 1e3
  let pair_drop_pct = 100 * abs(pair_at / pair_start - 1)
end
let hysteresis_mv = (rise_v - fall_v) * 1e3
let rise_margin_mv = (3.0 - rise_v) * 1e3
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "rise_margin_mv = $&rise_margin_mv"
echo "hold_headroom_mv = $&hold_mv"
echo "pair_drop_pct = $&pair_drop_pct"
.endc
.end
