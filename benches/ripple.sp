Ullgate base current with square ripple on the I/O rail
.include ../spice/ug_top.spice

* SUPPLIES
* Both rails rise from zero in 20 ns with pd high and the macro wakes into TX, as in the wake
* bench, because ngspice finds no operating point of the enabled macro with ug_ireg's
* rail-good detector live. The square ripple rides on the rail from 100 ns.
vio vio_ramp 0 pwl(0 0 20n {vdd-0.025})
vripple vio_src vio_ramp pulse(0 0.05 100n 1n 1n 499n 1u)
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

* PAIR CURRENT AND PASS DEVICE
* The pass device's saturation voltage comes from its own PSP instance, so VDS - VDSAT is read
* the way the model decides saturation.
.save @r.xtop.xsw.xtl5c.r1[i] @r.xtop.xsw.xtl5d.r1[i] v(vddio) v(xtop.xreg.good)
.save @n.xtop.xreg.xpass.nsg13_hv_pmos[vds] @n.xtop.xreg.xpass.nsg13_hv_pmos[vdss]

.control
tran 0.5n 3.1u
let pair = -@r.xtop.xsw.xtl5c.r1[i] - @r.xtop.xsw.xtl5d.r1[i]
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(vddio) pair
let headroom = @n.xtop.xreg.xpass.nsg13_hv_pmos[vds] - @n.xtop.xreg.xpass.nsg13_hv_pmos[vdss]
* Two whole periods that end 5 ns before the rail's rising edge at 3.1 us, so no
* sample is taken inside an edge
meas tran pair_max max pair from=1.095u to=3.095u
meas tran pair_min min pair from=1.095u to=3.095u
meas tran pair_mean avg pair from=1.095u to=3.095u
meas tran sat_min min headroom from=1.095u to=3.095u
let good_share = v(xtop.xreg.good) / v(vddio)
meas tran good_min min good_share from=1.095u to=3.095u
if good_min lt 0.9
  echo "error: the rail-good detector did not stay good through the ripple"
  let good_min = detector_not_good
end
let pair_pp_pct = 100 * (pair_max - pair_min) / pair_mean
let pass_sat_mv = 1e3 * sat_min
echo "pair_pp_pct = $&pair_pp_pct"
echo "pass_sat_mv = $&pass_sat_mv"
.endc
.end
