Ullgate base drive in the TX state
.include ../spice/ug_top.spice

* SUPPLIES
vio vio_src 0 {vdd}
rio vio_src vddio 1
vcore core_src 0 {vcore}
rcore core_src vdd 1

* REFERENCE CURRENT
* A 20 um channel keeps the sink within a few percent from 0.8 V to 2.9 V on its drain.
.param iref_ua = 20   $ a corner may set it
ibias vddio nref {iref_ua*1u}
xmref nref nref 0 0 sg13_hv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsink iref nref 0 0 sg13_hv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CONTROLS, TX STATE
vlow low_src 0 0
vhigh high_src 0 {vcore}
xbpd pd low_src vdd 0 sg13g2_buf_2
xben en high_src vdd_seq 0 sg13g2_buf_2
xbtx iso_tx low_src vdd_seq 0 sg13g2_buf_2
xbrx iso_rx high_src vdd_seq 0 sg13g2_buf_2

* MACRO
xtop ant tx rx vddio vdd 0 iref pd en iso_tx iso_rx vdd_seq seq_rst_n ug_top
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

* BASE CURRENT
* Taken from the first section resistor of each base stub, which is ideal, so no temperature
* coefficient enters the figure.
.save @r.xtop.xtl5a.r1[i] @r.xtop.xtl5b.r1[i] @r.xtop.xtl5c.r1[i] @r.xtop.xtl5d.r1[i]
.save v(xtop.xq3.drv) v(xtop.byp3) v(xtop.xq4.drv) v(xtop.byp4)

.control
tran 1n 300n
let ib_q3 = -@r.xtop.xtl5c.r1[i]
let ib_q4 = -@r.xtop.xtl5d.r1[i]
let damp_q3 = v(xtop.xq3.drv) - v(xtop.byp3)
let damp_q4 = v(xtop.xq4.drv) - v(xtop.byp4)
meas tran ib3 avg ib_q3 from=200n to=300n
meas tran ib4 avg ib_q4 from=200n to=300n
meas tran dq3 avg damp_q3 from=200n to=300n
meas tran dq4 avg damp_q4 from=200n to=300n
let base_max_ma = 1e3 * (ib3 + ib4 + abs(ib3 - ib4)) / 2
let damp_max_mv = 1e3 * (dq3 + dq4 + abs(dq3 - dq4)) / 2
echo "base_max_ma = $&base_max_ma"
echo "damp_max_mv = $&damp_max_mv"
.endc
.end
