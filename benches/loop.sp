Ullgate base-current regulator loop gain by double injection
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
.include op_guide.spice
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

* PROBE ACROSS THE GATE STRAP
* The voltage source sits across the strap, so the pair acts as a series source. Only its current
* is read in the current run, where its voltage is zero and the strap carries nothing.
vprobe xtop.vgate xtop.xreg.vg dc 0 ac 0
iprobe 0 xtop.vgate dc 0 ac 0

.control
save v(xtop.xreg.vg) v(xtop.vgate) i(vprobe) v(xtop.xreg.good) v(vddio) i(vguide)
op
* The guide must not have held the detector against its own output.
let good_share = v(xtop.xreg.good) / v(vddio)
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
let tv = -v(xtop.xreg.vg) / v(xtop.vgate)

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
