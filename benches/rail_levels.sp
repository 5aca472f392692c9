Ullgate rail-good levels, hysteresis and restart delay for the model
.include ../spice/ug_top.spice

* SUPPLIES
* From the settled TX state, vddio falls to 2.2 V in 2.5 us and rises back to the corner's
* value in 2.5 us, as in the railgood bench.
vio vio_src 0 pwl(0 0 20n {vdd} 1u {vdd} 3.5u 2.2 6u {vdd})
rio vio_src vddio 1
vcore core_src 0 pwl(0 0 20n {vcore})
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

.save v(vddio) v(io_ok) v(vdd_seq) v(xtop.xreg.good) v(xtop.xreg.dsup) @r.xtop.xsw.xtl5c.r1[i] @r.xtop.xsw.xtl5d.r1[i]

.control
* The step is held to 2 ns, as in the railgood bench.
tran 1n 6u 0 2n
let pair = -@r.xtop.xsw.xtl5c.r1[i] - @r.xtop.xsw.xtl5d.r1[i]
let good_x = v(xtop.xreg.good) - 0.5 * v(xtop.xreg.dsup)
let io_x = v(io_ok) - 0.5 * v(vdd_seq)
set wr_singlescale
set wr_vecnames
wrdata rail_levels.txt v(vddio) v(io_ok) pair

* LEVELS AND DELAYS
meas tran t_fall when good_x=0 fall=1 from=0.9u to=3.5u
meas tran t_rise when good_x=0 rise=1 from=3.5u to=6u
meas tran t_io_fall when io_x=0 fall=1 from=0.9u to=3.5u
meas tran t_io_rise when io_x=0 rise=1 from=3.5u to=6u
meas tran fall_v find v(vddio) at=t_fall
meas tran rise_v find v(vddio) at=t_rise
let io_fall_ns = 1e9 * (t_io_fall - t_fall)
let restart_ns = 1e9 * (t_io_rise - t_rise)
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "io_fall_ns = $&io_fall_ns"
echo "restart_ns = $&restart_ns"
.endc
.end
