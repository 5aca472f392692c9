Ullgate on-pair base current against a DC sweep of the I/O rail
.include ../spice/ug_top.spice

* SUPPLIES
vio vio_src 0 {vdd}
rio vio_src vddio 1
vcore core_src 0 {vcore}
rcore core_src vdd 1

* REFERENCE CURRENT
.param iref_ua = 20   $ a corner may set it
ibias vddio nref {iref_ua*1u}
xmref nref nref 0 0 sg13_hv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsink iref nref 0 0 sg13_hv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PIN LOAD
.include iref_pin.spice

* CONTROLS, TX STATE
vlow low_src 0 0
vhigh high_src 0 {vcore}
xbpd pd low_src vdd 0 sg13g2_buf_2
xben en high_src vdd_seq 0 sg13g2_buf_2
xbtx iso_tx low_src vdd_seq 0 sg13g2_buf_2
xbrx iso_rx high_src vdd_seq 0 sg13g2_buf_2

* MACRO
xtop ant tx rx vddio vdd 0 iref pd en iso_tx iso_rx vdd_seq seq_rst_n io_ok ug_top
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

* The guide holds the restart delay node at DC, so the sweep shows the regulator's own dropout
* with the rail-good detector out of the way. The model takes the detector's levels from a
* transient of their own.
.include op_guide.spice

.save @r.xtop.xsw.xtl5c.r1[i] @r.xtop.xsw.xtl5d.r1[i] v(vddio)

.control
set wr_singlescale
set wr_vecnames
* Downward from the top, where the operating point is the working one. Under 0.6 V the pair
* carries under 1 nA, and at slow the sweep found no operating point there.
dc vio 3.6 0.6 -0.05
let pair = -@r.xtop.xsw.xtl5c.r1[i] - @r.xtop.xsw.xtl5d.r1[i]
wrdata rail_dc.txt v(vddio) pair
meas dc pair_36 find pair at=3.6
meas dc pair_30 find pair at=3.0
let slow_ua_per_v = 1e6 * (pair_36 - pair_30) / 0.6
echo "slow_ua_per_v = $&slow_ua_per_v"
.endc
.end
