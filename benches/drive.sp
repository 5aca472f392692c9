Ullgate base drive of both pairs from power-down, TX state then RX state
.include ../spice/ug_top.spice

* SUPPLIES
* Both rails rise in 20 ns with pd high, so the run starts from an operating point with every
* node at ground. An operating point in power-down, with the HBTs at no current, failed in one
* mismatch sample.
vio vio_src 0 pwl(0 0 20n {vdd})
rio vio_src vddio 1
vcore core_src 0 pwl(0 0 20n {vcore})
rcore core_src vdd 1

* REFERENCE CURRENT
* A 20 um channel keeps the sink within a few percent from 0.8 V to 2.9 V on its drain.
.param iref_ua = 20   $ a corner may set it
ibias vddio nref {iref_ua*1u}
xmref nref nref 0 0 sg13_hv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsink iref nref 0 0 sg13_hv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PIN LOAD
.include iref_pin.spice

* CONTROLS
* pd falls at 100 ns, and en and iso_rx rise together 60 ns later, as ug_seq raises them, for the
* TX state. iso_tx rises at 850 ns and iso_rx falls 20 ns later, the sequencer's shortest gap,
* for the RX state.
vpd pd_src 0 pwl(0 0 20n {vcore} 100n {vcore} 101n 0)
ven en_src 0 pwl(0 0 160n 0 161n {vcore})
vtx tx_src 0 pwl(0 0 850n 0 851n {vcore})
vrx rx_src 0 pwl(0 0 160n 0 161n {vcore} 870n {vcore} 871n 0)
xbpd pd pd_src vdd 0 sg13g2_buf_2
xben en en_src vdd_seq 0 sg13g2_buf_2
xbtx iso_tx tx_src vdd_seq 0 sg13g2_buf_2
xbrx iso_rx rx_src vdd_seq 0 sg13g2_buf_2

* MACRO
xtop ant tx rx vddio vdd 0 iref pd en iso_tx iso_rx vdd_seq seq_rst_n io_ok ug_top
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

* BASE CURRENT
* Taken from the first section resistor of each base stub, which is ideal, so no temperature
* coefficient enters the figure.
.save @r.xtop.xsw.xtl5a.r1[i] @r.xtop.xsw.xtl5b.r1[i] @r.xtop.xsw.xtl5c.r1[i] @r.xtop.xsw.xtl5d.r1[i]
.save v(xtop.xsw.xq1.drv) v(xtop.xsw.byp1) v(xtop.xsw.xq2.drv) v(xtop.xsw.byp2)
.save v(xtop.xsw.xq3.drv) v(xtop.xsw.byp3) v(xtop.xsw.xq4.drv) v(xtop.xsw.byp4)

.control
tran 1n 1.55u
let ib_q1 = -@r.xtop.xsw.xtl5a.r1[i]
let ib_q2 = -@r.xtop.xsw.xtl5b.r1[i]
let ib_q3 = -@r.xtop.xsw.xtl5c.r1[i]
let ib_q4 = -@r.xtop.xsw.xtl5d.r1[i]
let damp_q1 = v(xtop.xsw.xq1.drv) - v(xtop.xsw.byp1)
let damp_q2 = v(xtop.xsw.xq2.drv) - v(xtop.xsw.byp2)
let damp_q3 = v(xtop.xsw.xq3.drv) - v(xtop.xsw.byp3)
let damp_q4 = v(xtop.xsw.xq4.drv) - v(xtop.xsw.byp4)

* SETTLED STATES
* The RX pair is on in the TX state and the TX pair in the RX state, each read 540 ns or more
* after it was turned on.
meas tran ib3 avg ib_q3 from=700n to=850n
meas tran ib4 avg ib_q4 from=700n to=850n
meas tran ib1 avg ib_q1 from=1.41u to=1.55u
meas tran ib2 avg ib_q2 from=1.41u to=1.55u
meas tran dq3 avg damp_q3 from=700n to=850n
meas tran dq4 avg damp_q4 from=700n to=850n
meas tran dq1 avg damp_q1 from=1.41u to=1.55u
meas tran dq2 avg damp_q2 from=1.41u to=1.55u
let settled = vector(4)
let settled[0] = ib1
let settled[1] = ib2
let settled[2] = ib3
let settled[3] = ib4
let drops = vector(4)
let drops[0] = dq1
let drops[1] = dq2
let drops[2] = dq3
let drops[3] = dq4
let base_max_ma = 1e3 * vecmax(settled)
let damp_max_mv = 1e3 * vecmax(drops)

* PEAKS OVER THE WAKE-UP AND THE TOGGLE
meas tran peak_q1 max ib_q1 from=0 to=1.55u
meas tran peak_q2 max ib_q2 from=0 to=1.55u
meas tran peak_q3 max ib_q3 from=0 to=1.55u
meas tran peak_q4 max ib_q4 from=0 to=1.55u
let peaks = vector(4)
let peaks[0] = peak_q1
let peaks[1] = peak_q2
let peaks[2] = peak_q3
let peaks[3] = peak_q4
let base_peak_ma = 1e3 * vecmax(peaks)

echo "base_max_ma = $&base_max_ma"
echo "damp_max_mv = $&damp_max_mv"
echo "base_peak_ma = $&base_peak_ma"
.endc
.end
