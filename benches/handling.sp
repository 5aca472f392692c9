Ullgate large-signal drive at ANT in the TX and RX states
.include ../spice/ug_top.spice

.param isotx=0 isorx=1
.param drive_ns = 0   $ a longer drive at one power for the study, 0 for the sweep
.param drive_dbm = 10   $ and its power

* SUPPLIES
vio vio_src 0 {vdd}
rio vio_src vddio 1
vcore core_src 0 {vcore}
rcore core_src vdd 1

* REFERENCE CURRENT SINK
.param iref_ua = 20   $ a corner may set it
iref_src vddio mref {iref_ua*1u}
xmref mref mref 0 0 sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmout iref mref 0 0 sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PIN LOAD
.include iref_pin.spice

* CONTROLS THROUGH KIT BUFFERS
vtx tx_src 0 {isotx*vcore}
vrx rx_src 0 {isorx*vcore}
ven en_src 0 {vcore}
xbtx iso_tx tx_src vdd_seq 0 sg13g2_buf_2
xbrx iso_rx rx_src vdd_seq 0 sg13g2_buf_2
xben en en_src vdd_seq 0 sg13g2_buf_2
xbpd pd 0 vdd 0 sg13g2_buf_2

* POWER STAIRCASE
* pdbm carries the available power in dBm, -200 while quiet. Each power is held for 12 cycles
* and changes over one cycle centred on a zero crossing, because a change within 0.5 ps
* stopped the run with a timestep too small. The four quiet cycles show that the transient
* starts where the operating point left the macro.
* The figures cover 86 ps at each power after the lower ones. The regulator answers a rectified
* base current through the vbase reservoir over microseconds, which the sweep leaves out, so
* drive_ns holds one power for longer to bound it.
.param f_rf = 140e9
.param t_rf = {4/f_rf}
.param t_hold = {12/f_rf}
.param t_edge = {0.5/f_rf}
.param steps = 11
vsweep sweep 0 pwl(0 -200 {t_rf - t_edge} -200
+ {t_rf + t_edge} -10 {t_rf + 1*t_hold - t_edge} -10
+ {t_rf + 1*t_hold + t_edge} 0 {t_rf + 2*t_hold - t_edge} 0
+ {t_rf + 2*t_hold + t_edge} 10 {t_rf + 3*t_hold - t_edge} 10
+ {t_rf + 3*t_hold + t_edge} 12 {t_rf + 4*t_hold - t_edge} 12
+ {t_rf + 4*t_hold + t_edge} 14 {t_rf + 5*t_hold - t_edge} 14
+ {t_rf + 5*t_hold + t_edge} 15 {t_rf + 6*t_hold - t_edge} 15
+ {t_rf + 6*t_hold + t_edge} 16 {t_rf + 7*t_hold - t_edge} 16
+ {t_rf + 7*t_hold + t_edge} 17 {t_rf + 8*t_hold - t_edge} 17
+ {t_rf + 8*t_hold + t_edge} 18 {t_rf + 9*t_hold - t_edge} 18
+ {t_rf + 9*t_hold + t_edge} 20 {t_rf + 10*t_hold - t_edge} 20
+ {t_rf + 10*t_hold + t_edge} 23 {t_rf + 11*t_hold} 23)
rsweep sweep 0 1meg

* LONG DRIVE
* With drive_ns set, drive_dbm is held from the end of the quiet time for that long, in the TX state alone.
vlong long 0 pwl(0 -200 {t_rf - t_edge} -200 {t_rf + t_edge} {drive_dbm} {t_rf + max(drive_ns, 1)*1n} {drive_dbm})
rlong long 0 1meg
.param long_run = {drive_ns > 0 ? 1 : 0}
.param t_stop = {long_run ? t_rf + drive_ns*1n : t_rf + steps*t_hold}
vmode mode 0 {long_run}

* RF SOURCE AND LOADS
* The source is 50 ohm, so its open-circuit peak is sqrt(8 R P) for an available power P.
bpower pdbm 0 v = v(mode) * v(long) + (1 - v(mode)) * v(sweep)
brf src 0 v = sqrt(0.4*pow(10, v(pdbm)/10)) * sin(2*pi*{f_rf}*time)
rsrc src ant 50
rtx tx 0 50
rrx rx 0 50

xtop ant tx rx vddio vdd 0 iref pd en iso_tx iso_rx vdd_seq seq_rst_n io_ok ug_top
.include op_guide.spice

.tran 2p {t_stop}

.save v(pdbm) v(src) v(tx) v(rx) v(vddio) v(xtop.xreg.good) v(mode) v(xtop.vbase)
.save @r.xtop.xsw.xtl5a.r1[i] @r.xtop.xsw.xtl5b.r1[i] @r.xtop.xsw.xtl5c.r1[i] @r.xtop.xsw.xtl5d.r1[i]

.control
set wr_singlescale
set wr_vecnames

* EPI CHARGE OF THE SHUNT HBTS
* ngspice's VBIC drifts away from its own operating point in reverse saturation while qco is
* set, by an amount that grows as the step shrinks (0.926 V to 0.874 V on one saturated device
* in 300 ps at 0.2 ps, 0.918 V at 2 ps), so the epi charge is switched off in the four shunt
* HBTs. qco is 1e-18 C, and the S-parameters at 140 GHz and the operating point read the same
* with and without it.
altermod xtop.xsw.xq1.xhbt:npn13g2_nx_vbic qco=0
altermod xtop.xsw.xq2.xhbt:npn13g2_nx_vbic qco=0
altermod xtop.xsw.xq3.xhbt:npn13g2_nx_vbic qco=0
altermod xtop.xsw.xq4.xhbt:npn13g2_nx_vbic qco=0

* TX STATE
* The guide holds the detector's delay node through the transient as well, where it stays good.
run
let long_run = v(mode)[0]
let good_share = vecmin(v(xtop.xreg.good) / v(vddio))
echo "detector output at $&good_share of vddio at least"
if good_share lt 0.9
  echo "error: the operating-point guide held the rail-good detector against its own output"
  let good_share = guide_against_detector
end
let ib1 = -@r.xtop.xsw.xtl5a.r1[i]
let ib2 = -@r.xtop.xsw.xtl5b.r1[i]
let ib3 = -@r.xtop.xsw.xtl5c.r1[i]
let ib4 = -@r.xtop.xsw.xtl5d.r1[i]
wrdata handling_tx.txt v(pdbm) v(src) v(tx) v(rx) ib1 ib2 ib3 ib4 v(xtop.vbase)

* RX STATE
if long_run lt 0.5
  alterparam isotx=1
  alterparam isorx=0
  reset
  altermod xtop.xsw.xq1.xhbt:npn13g2_nx_vbic qco=0
  altermod xtop.xsw.xq2.xhbt:npn13g2_nx_vbic qco=0
  altermod xtop.xsw.xq3.xhbt:npn13g2_nx_vbic qco=0
  altermod xtop.xsw.xq4.xhbt:npn13g2_nx_vbic qco=0
  run
  let good_share = vecmin(v(xtop.xreg.good) / v(vddio))
  echo "detector output at $&good_share of vddio at least"
  if good_share lt 0.9
    echo "error: the operating-point guide held the rail-good detector against its own output"
    let good_share = guide_against_detector
  end
  let ib1 = -@r.xtop.xsw.xtl5a.r1[i]
  let ib2 = -@r.xtop.xsw.xtl5b.r1[i]
  let ib3 = -@r.xtop.xsw.xtl5c.r1[i]
  let ib4 = -@r.xtop.xsw.xtl5d.r1[i]
  wrdata handling_rx.txt v(pdbm) v(src) v(tx) v(rx) ib1 ib2 ib3 ib4 v(xtop.vbase)
end
.endc
.end
