Ullgate array regulator loop gain by double injection
.include ../spice/ug_array4.spice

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

* CONTROLS, TX STATE ON EVERY ELEMENT
vlow low_src 0 0
vhigh high_src 0 {vcore}
xbpd pd low_src vdd 0 sg13g2_buf_2
xben en high_src vdd_seq 0 sg13g2_buf_2
xbelem0 elem0 high_src vdd_seq 0 sg13g2_buf_2
xbelem1 elem1 high_src vdd_seq 0 sg13g2_buf_2
xbelem2 elem2 high_src vdd_seq 0 sg13g2_buf_2
xbelem3 elem3 high_src vdd_seq 0 sg13g2_buf_2
xbtx0 iso_tx0 low_src vdd_seq 0 sg13g2_buf_2
xbtx1 iso_tx1 low_src vdd_seq 0 sg13g2_buf_2
xbtx2 iso_tx2 low_src vdd_seq 0 sg13g2_buf_2
xbtx3 iso_tx3 low_src vdd_seq 0 sg13g2_buf_2
xbrx0 iso_rx0 high_src vdd_seq 0 sg13g2_buf_2
xbrx1 iso_rx1 high_src vdd_seq 0 sg13g2_buf_2
xbrx2 iso_rx2 high_src vdd_seq 0 sg13g2_buf_2
xbrx3 iso_rx3 high_src vdd_seq 0 sg13g2_buf_2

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

* OPERATING-POINT GUIDE
* The single macro's guide, moved to the master's restart-delay node. It holds the node at the
* rail through 1 ohm at DC and through 1e15 ohm in the .ac analyses.
vguide op_guide 0 {vdd}
rguide op_guide xtop.xreg.xmaster.dly 1 ac=1e15

* PROBE ACROSS THE GATE STRAP
* The four element legs hang on the pass gate beyond the strap, so the probe sees their load.
vprobe xtop.xreg.gate xtop.xreg.xmaster.vg dc 0 ac 0
iprobe 0 xtop.xreg.gate dc 0 ac 0

.control
save v(xtop.xreg.xmaster.vg) v(xtop.xreg.gate) i(vprobe) v(xtop.xreg.xmaster.good) v(vddio) i(vguide)
op
let good_share = v(xtop.xreg.xmaster.good) / v(vddio)
let guide_ua = abs(i(vguide)) * 1e6
echo "operating-point guide: $&guide_ua uA, detector output at $&good_share of vddio"
if good_share lt 0.9
  echo "error: the operating-point guide held the rail-good detector against its own output"
  let good_share = guide_against_detector
end

* voltage injection
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 10 1 1g
let tv = -v(xtop.xreg.xmaster.vg) / v(xtop.xreg.gate)

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 10 1 1g
let ix = i(vprobe)
let ti = ix / (1 - ix)

* combined loop gain
let tloop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain_db = db(tloop)
let phase_deg = 180 / pi * cph(tloop)
meas ac dc_gain_db find gain_db at=1
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_ugf find phase_deg when gain_db=0 fall=1
meas ac phase_dc find phase_deg at=1
let pm_deg = 180 + phase_ugf - phase_dc

* A loop that is positive at DC gets a negative margin, so a wrong sign cannot pass.
if abs(phase_dc) > 90
  let pm_deg = -abs(pm_deg)
end
echo "pm_deg = $&pm_deg"
let ugf_mhz = ugf_hz / 1e6
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
