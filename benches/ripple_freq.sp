Ullgate base current with square ripple on the I/O rail at a chosen frequency
.include ../spice/ug_top.spice

.param ripple_mhz = 10   $ the model bench sets it
.csparam ripple_mhz = {ripple_mhz}

* SUPPLIES
* As in the ripple bench: both rails rise from zero in 20 ns with pd high, the macro wakes
* into TX, and the square ripple with 1 ns edges rides on the rail from 100 ns.
vio vio_ramp 0 pwl(0 0 20n {vdd-0.025})
vripple vio_src vio_ramp pulse(0 0.05 100n 1n 1n {0.5u/ripple_mhz-1n} {1u/ripple_mhz})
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

.save @r.xtop.xsw.xtl5c.r1[i] @r.xtop.xsw.xtl5d.r1[i] v(vddio) v(xtop.xreg.good)

.control
* Two whole periods from a quarter period before the rising edge at 1.5 us, so that the
* window starts and ends a quarter period away from every edge. The step is held to 0.1 ns
* to resolve the 1 ns edges.
let period = 1u / ripple_mhz
let t_start = 1.5u - 0.25 * period
let t_stop = t_start + 2 * period
let t_end = t_stop + 2n
tran 0.1n $&t_end 0 0.1n
let pair = -@r.xtop.xsw.xtl5c.r1[i] - @r.xtop.xsw.xtl5d.r1[i]
set wr_singlescale
set wr_vecnames
wrdata ripple_freq.txt v(vddio) pair
meas tran pair_max max pair from=$&t_start to=$&t_stop
meas tran pair_min min pair from=$&t_start to=$&t_stop
meas tran pair_mean avg pair from=$&t_start to=$&t_stop
let good_share = v(xtop.xreg.good) / v(vddio)
meas tran good_min min good_share from=$&t_start to=$&t_stop
if good_min lt 0.9
  echo "error: the rail-good detector did not stay good through the ripple"
  let good_min = detector_not_good
end
let pair_pp_pct = 100 * (pair_max - pair_min) / pair_mean
echo "pair_pp_pct = $&pair_pp_pct"
.endc
.end
