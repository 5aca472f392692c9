Ullgate array base current with square ripple on the I/O rail
.include ../spice/ug_array4.spice

* SUPPLIES
* Both rails rise from zero in 20 ns with pd high and the array wakes into TX, as in the drive
* bench. The square ripple rides on the rail from 400 ns.
vio vio_ramp 0 pwl(0 0 20n {vdd-0.025})
vripple vio_src vio_ramp pulse(0 0.05 400n 1n 1n 499n 1u)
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

* CONTROLS, TX STATE ON EVERY ELEMENT
vlow low_src 0 0
vpd pd_src 0 pwl(0 0 20n {vcore} 40n {vcore} 41n 0)
ven en_src 0 pwl(0 0 100n 0 101n {vcore})
xbpd pd pd_src vdd 0 sg13g2_buf_2
xben en en_src vdd_seq 0 sg13g2_buf_2
xbelem0 elem0 en_src vdd_seq 0 sg13g2_buf_2
xbelem1 elem1 en_src vdd_seq 0 sg13g2_buf_2
xbelem2 elem2 en_src vdd_seq 0 sg13g2_buf_2
xbelem3 elem3 en_src vdd_seq 0 sg13g2_buf_2
xbtx0 iso_tx0 low_src vdd_seq 0 sg13g2_buf_2
xbtx1 iso_tx1 low_src vdd_seq 0 sg13g2_buf_2
xbtx2 iso_tx2 low_src vdd_seq 0 sg13g2_buf_2
xbtx3 iso_tx3 low_src vdd_seq 0 sg13g2_buf_2
xbrx0 iso_rx0 en_src vdd_seq 0 sg13g2_buf_2
xbrx1 iso_rx1 en_src vdd_seq 0 sg13g2_buf_2
xbrx2 iso_rx2 en_src vdd_seq 0 sg13g2_buf_2
xbrx3 iso_rx3 en_src vdd_seq 0 sg13g2_buf_2

* ARRAY
xtop ant0 tx0 rx0 ant1 tx1 rx1 ant2 tx2 rx2 ant3 tx3 rx3 vddio vdd 0 iref pd en
+ iso_tx0 iso_rx0 iso_tx1 iso_rx1 iso_tx2 iso_rx2 iso_tx3 iso_rx3 elem0 elem1 elem2 elem3
+ vdd_seq seq_rst_n io_ok ug_array4
rant0 ant0 0 50
rtx0 tx0 0 50
rrx0 rx0 0 50
rant1 ant1 0 50
rtx1 tx1 0 50
rrx1 rx1 0 50
rant2 ant2 0 50
rtx2 tx2 0 50
rrx2 rx2 0 50
rant3 ant3 0 50
rtx3 tx3 0 50
rrx3 rx3 0 50

* PAIR CURRENTS AND PASS DEVICES
* Each saturation voltage comes from the device's own PSP instance, as in the single macro's
* ripple bench. The master's pass device is read with the four element legs.
.save v(vddio) v(xtop.xreg.xmaster.good)
.save @r.xtop.xsw0.xtl5c.r1[i] @r.xtop.xsw0.xtl5d.r1[i] @r.xtop.xsw1.xtl5c.r1[i] @r.xtop.xsw1.xtl5d.r1[i]
.save @r.xtop.xsw2.xtl5c.r1[i] @r.xtop.xsw2.xtl5d.r1[i] @r.xtop.xsw3.xtl5c.r1[i] @r.xtop.xsw3.xtl5d.r1[i]
.save @n.xtop.xreg.xmaster.xpass.nsg13_hv_pmos[vds] @n.xtop.xreg.xmaster.xpass.nsg13_hv_pmos[vdss]
.save @n.xtop.xreg.xpass0.nsg13_hv_pmos[vds] @n.xtop.xreg.xpass0.nsg13_hv_pmos[vdss]
.save @n.xtop.xreg.xpass1.nsg13_hv_pmos[vds] @n.xtop.xreg.xpass1.nsg13_hv_pmos[vdss]
.save @n.xtop.xreg.xpass2.nsg13_hv_pmos[vds] @n.xtop.xreg.xpass2.nsg13_hv_pmos[vdss]
.save @n.xtop.xreg.xpass3.nsg13_hv_pmos[vds] @n.xtop.xreg.xpass3.nsg13_hv_pmos[vdss]

.control
tran 0.5n 1.9u

* One whole period that ends 5 ns before the rail's falling edge at 1.9 us, so no sample is
* taken inside an edge. One period, not the single macro's two, keeps the run under 5 minutes.
let good_share = v(xtop.xreg.xmaster.good) / v(vddio)
meas tran good_min min good_share from=0.895u to=1.895u
if good_min lt 0.9
  echo "error: the rail-good detector did not stay good through the ripple"
  let good_min = detector_not_good
end

let pair_pp_pct = 0
foreach e 0 1 2 3
  set dev3 = "@r.xtop.xsw{$e}.xtl5c.r1[i]"
  set dev4 = "@r.xtop.xsw{$e}.xtl5d.r1[i]"
  let pair = -$dev3 - $dev4
  let pair_max = 1
  let pair_min = 0
  let pair_mean = 1e-12
  meas tran pair_max max pair from=0.895u to=1.895u
  meas tran pair_min min pair from=0.895u to=1.895u
  meas tran pair_mean avg pair from=0.895u to=1.895u
  let value_pct = 100 * (pair_max - pair_min) / pair_mean
  echo "pair_pp_pct_e{$e} = $&value_pct"
  if value_pct gt pair_pp_pct
    let pair_pp_pct = value_pct
  end
end
echo "pair_pp_pct = $&pair_pp_pct"

* A measure that finds nothing leaves its preset, which fails the row.
let sat_min = -1
let headroom = @n.xtop.xreg.xmaster.xpass.nsg13_hv_pmos[vds] - @n.xtop.xreg.xmaster.xpass.nsg13_hv_pmos[vdss]
meas tran sat_min min headroom from=0.895u to=1.895u
let pass_sat_mv = 1e3 * sat_min
echo "pass_sat_mv_master = $&pass_sat_mv"
foreach e 0 1 2 3
  set vds = "@n.xtop.xreg.xpass{$e}.nsg13_hv_pmos[vds]"
  set vdss = "@n.xtop.xreg.xpass{$e}.nsg13_hv_pmos[vdss]"
  let headroom = $vds - $vdss
  let sat_min = -1
  meas tran sat_min min headroom from=0.895u to=1.895u
  let value_mv = 1e3 * sat_min
  echo "pass_sat_mv_e{$e} = $&value_mv"
  if value_mv lt pass_sat_mv
    let pass_sat_mv = value_mv
  end
end
echo "pass_sat_mv = $&pass_sat_mv"
.endc
.end
