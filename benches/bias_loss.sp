Ullgate insertion loss at 140 GHz against the base bias of both pairs, TX state
.include ../spice/ug_top.spice

.param forced_ua = 0
.param iso_share = 1

* SUPPLIES
vio vio_src 0 {vdd}
rio vio_src vddio 1
vcore core_src 0 {vcore}
rcore core_src vdd 1

* REFERENCE CURRENT SINK
* iso_share scales the reference, and with it the regulated current of the isolating pair.
.param iref_ua = 20   $ a corner may set it
iref_src vddio mref {iso_share*iref_ua*1u}
xmref mref mref 0 0 sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmout iref mref 0 0 sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PIN LOAD
.include iref_pin.spice

* CONTROLS, TX STATE
vlow low_src 0 0
vhigh high_src 0 {vcore}
xbtx iso_tx low_src vdd_seq 0 sg13g2_buf_2
xbrx iso_rx high_src vdd_seq 0 sg13g2_buf_2
xben en high_src vdd_seq 0 sg13g2_buf_2
xbpd pd low_src vdd 0 sg13g2_buf_2

* RF PORTS
v1 ant 0 dc 0 ac 1 portnum 1 z0 50
v2 tx 0 dc 0 ac 1 portnum 2 z0 50
v3 rx 0 dc 0 ac 1 portnum 3 z0 50

xtop ant tx rx vddio vdd 0 iref pd en iso_tx iso_rx vdd_seq seq_rst_n io_ok ug_top
.include op_guide.spice

* RESIDUAL CURRENT OF THE RELEASED PAIR
* Measurement stimulus of this characterisation only, never part of a bench of the macro's
* function. It pushes into the bases of Q1 and Q2 the current that their drivers' pull-downs
* remove from a released pair. Nearly all of it flows back through the base stub, where the
* route bench reads base current, and the pull-down turns it into the base voltage that the
* loss follows.
iforce1 0 xtop.xsw.b1 {forced_ua*1u}
iforce2 0 xtop.xsw.b2 {forced_ua*1u}

.control
set wr_singlescale
set wr_vecnames

* SWEEPS
* Point 0 of each is the settled TX state. Base currents are read in section r1 of each
* base stub, as in the route bench, and the S-parameters of every point go to their own file.
compose release_forced values 0 40 80 120 160 200 220 240 250 260 270 280 290 300 320 340 360 400
compose iso_shares values 1 0.9 0.8 0.7 0.6 0.5 0.45 0.4 0.35 0.3 0.25 0.2 0.15 0.1 0.075 0.05 0.025
let release_points = length(release_forced)
let iso_points = length(iso_shares)
let release_ib1 = vector(release_points)
let release_ib2 = vector(release_points)
let release_ib3 = vector(release_points)
let release_ib4 = vector(release_points)
let release_vb1 = vector(release_points)
let release_vb2 = vector(release_points)
let release_vb3 = vector(release_points)
let release_vb4 = vector(release_points)
let iso_ib1 = vector(iso_points)
let iso_ib2 = vector(iso_points)
let iso_ib3 = vector(iso_points)
let iso_ib4 = vector(iso_points)
let iso_vb1 = vector(iso_points)
let iso_vb2 = vector(iso_points)
let iso_vb3 = vector(iso_points)
let iso_vb4 = vector(iso_points)

* RELEASED PAIR
let k = 0
while k < release_points
  let value = release_forced[k]
  alterparam forced_ua = $&value
  reset
  op
  if k eq 0
  * The guide must not have held the detector against its own output.
  let good_share = v(xtop.xreg.good) / v(vddio)
  let guide_ua = abs(i(vguide)) * 1e6
  echo "operating-point guide: $&guide_ua uA, detector output at $&good_share of vddio"
  if good_share lt 0.9
    echo "error: the operating-point guide held the rail-good detector against its own output"
    let good_share = guide_against_detector
  end
  end
  let release_ib1[k] = -@r.xtop.xsw.xtl5a.r1[i]
  let release_ib2[k] = -@r.xtop.xsw.xtl5b.r1[i]
  let release_ib3[k] = -@r.xtop.xsw.xtl5c.r1[i]
  let release_ib4[k] = -@r.xtop.xsw.xtl5d.r1[i]
  let release_vb1[k] = v(xtop.xsw.b1)
  let release_vb2[k] = v(xtop.xsw.b2)
  let release_vb3[k] = v(xtop.xsw.b3)
  let release_vb4[k] = v(xtop.xsw.b4)
  sp lin 3 139e9 141e9
  set file = "release_{$&k}.txt"
  wrdata $file S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
  let k = k + 1
end
alterparam forced_ua = 0

* ISOLATING PAIR
let k = 0
while k < iso_points
  let value = iso_shares[k]
  alterparam iso_share = $&value
  reset
  op
  let iso_ib1[k] = -@r.xtop.xsw.xtl5a.r1[i]
  let iso_ib2[k] = -@r.xtop.xsw.xtl5b.r1[i]
  let iso_ib3[k] = -@r.xtop.xsw.xtl5c.r1[i]
  let iso_ib4[k] = -@r.xtop.xsw.xtl5d.r1[i]
  let iso_vb1[k] = v(xtop.xsw.b1)
  let iso_vb2[k] = v(xtop.xsw.b2)
  let iso_vb3[k] = v(xtop.xsw.b3)
  let iso_vb4[k] = v(xtop.xsw.b4)
  sp lin 3 139e9 141e9
  set file = "iso_{$&k}.txt"
  wrdata $file S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
  let k = k + 1
end

* BASE CURRENT AND VOLTAGE TABLES
setplot new
let point = vector(const.release_points)
setscale point
let ib1 = const.release_ib1
let ib2 = const.release_ib2
let ib3 = const.release_ib3
let ib4 = const.release_ib4
let vb1 = const.release_vb1
let vb2 = const.release_vb2
let vb3 = const.release_vb3
let vb4 = const.release_vb4
wrdata release_bias.txt ib1 ib2 ib3 ib4 vb1 vb2 vb3 vb4
setplot new
let point = vector(const.iso_points)
setscale point
let ib1 = const.iso_ib1
let ib2 = const.iso_ib2
let ib3 = const.iso_ib3
let ib4 = const.iso_ib4
let vb1 = const.iso_vb1
let vb2 = const.iso_vb2
let vb3 = const.iso_vb3
let vb4 = const.iso_vb4
wrdata iso_bias.txt ib1 ib2 ib3 ib4 vb1 vb2 vb3 vb4
.endc
.end
