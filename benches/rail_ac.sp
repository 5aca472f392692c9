Ullgate small-signal response of the on-pair base current to the I/O rail
.include ../spice/ug_top.spice

* SUPPLIES
vio vio_src 0 dc {vdd} ac 1
rio vio_src vddio 1
vcore core_src 0 {vcore}
rcore core_src vdd 1

* REFERENCE CURRENT
* The sink of the ripple bench, fed from the rail, so the bench's own mirror sees the rail too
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
.include op_guide.spice

.control
set wr_singlescale
set wr_vecnames
op
let good_share = v(xtop.xreg.good) / v(vddio)
if good_share lt 0.9
  echo "error: the operating-point guide held the rail-good detector against its own output"
  let good_share = guide_against_detector
end
let pair_dc = -@r.xtop.xsw.xtl5c.r1[i] - @r.xtop.xsw.xtl5d.r1[i]
print pair_dc
ac dec 20 100 10g
* The ladder's first series resistor carries the base current, read from its two nodes
let rs = (v(xtop.xsw.xtl5c.n1a) - v(xtop.xsw.xtl5c.n1)) / @r.xtop.xsw.xtl5c.r1[resistance]
let pair_re = -real(v(xtop.xsw.xtl5c.n1a) - v(xtop.xsw.xtl5c.n1) + v(xtop.xsw.xtl5d.n1a) - v(xtop.xsw.xtl5d.n1)) / @r.xtop.xsw.xtl5c.r1[resistance]
let pair_im = -imag(v(xtop.xsw.xtl5c.n1a) - v(xtop.xsw.xtl5c.n1) + v(xtop.xsw.xtl5d.n1a) - v(xtop.xsw.xtl5d.n1)) / @r.xtop.xsw.xtl5c.r1[resistance]
wrdata rail_ac.txt pair_re pair_im
.endc
.end
