Ullgate regulator wake-up from the enable edge
.include ../spice/ug_top.spice

* SUPPLIES
* Ramped from zero with pd high, since an operating point in power-down with both
* rails up converged only through ngspice's transient fallback
vio vio_src 0 pwl(0 0 20n {vdd})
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
* The macro starts in power-down. pd falls 60 ns before en, less than the sequencer's shortest
* wait (ug_pgate's 45 ns reset delay and two clock cycles), and the chip's sink holds iref at
* ground until then.
vlow low_src 0 0
vhigh high_src 0 {vcore}
vpd pd_src 0 pwl(0 0 20n {vcore} 40n {vcore} 41n 0)
xbpd pd pd_src vdd 0 sg13g2_buf_2
ven en_src 0 pwl(0 0 100n 0 101n {vcore})
xben en en_src vdd_seq 0 sg13g2_buf_2
xbtx iso_tx low_src vdd_seq 0 sg13g2_buf_2
xbrx iso_rx high_src vdd_seq 0 sg13g2_buf_2

* MACRO
xtop ant tx rx vddio vdd 0 iref pd en iso_tx iso_rx vdd_seq seq_rst_n io_ok ug_top
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

* PAIR CURRENT AND PASS GATE
.save @r.xtop.xsw.xtl5c.r1[i] @r.xtop.xsw.xtl5d.r1[i] v(en) v(xtop.vgate)

.control
tran 0.5n 1.2u
let ib_q3 = -@r.xtop.xsw.xtl5c.r1[i]
let ib_q4 = -@r.xtop.xsw.xtl5d.r1[i]
let pair = ib_q3 + ib_q4
let gate = v(xtop.vgate)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) pair gate
meas tran t_en when v(en)=0.6 rise=1
meas tran pair_final avg pair from=1.0u to=1.2u
let error = abs(pair / pair_final - 1)
meas tran t_settle when error=0.03 cross=last
let settle_ns = 1e9 * (t_settle - t_en)
echo "settle_ns = $&settle_ns"

* highest base current of each on-device
meas tran peak_q3 max ib_q3 from=0 to=1.2u
meas tran peak_q4 max ib_q4 from=0 to=1.2u
let base_peak_ma = 1e3 * (peak_q3 + peak_q4 + abs(peak_q3 - peak_q4)) / 2
echo "base_peak_ma = $&base_peak_ma"

* slew and swing of the pass gate, 20 to 80 percent of its fall
meas tran gate_start find gate at=90n
meas tran gate_final avg gate from=1.0u to=1.2u
let swing_v = gate_start - gate_final
let level_20 = gate_start - 0.2 * swing_v
let level_80 = gate_start - 0.8 * swing_v
meas tran t_20 when gate=level_20 fall=1
meas tran t_80 when gate=level_80 fall=1
let slew_vus = 0.6 * swing_v / (t_80 - t_20) / 1e6
echo "swing_v = $&swing_v"
echo "slew_vus = $&slew_vus"
.endc
.end
