Ullgate array: I/O rail dips with all four elements enabled in the TX state
.include ../spice/ug_array4.spice

* SUPPLIES
* vddio dips from the settled TX state to 1.5 V and then to 0 V, each with 20 ns edges and a 1 us
* bottom, as in the single macro's rail-dip bench. The core rail stays up.
.param t_dip1 = 1.5u
.param t_dip2 = 3.8u
.param t_edge = 20n
.param t_bottom = 1u
.param v_low1 = 1.5
vio vio_src 0 pwl(0 0 20n {vdd}
+ {t_dip1} {vdd} {t_dip1 + t_edge} {v_low1} {t_dip1 + t_edge + t_bottom} {v_low1} {t_dip1 + 2*t_edge + t_bottom} {vdd}
+ {t_dip2} {vdd} {t_dip2 + t_edge} 0 {t_dip2 + t_edge + t_bottom} 0 {t_dip2 + 2*t_edge + t_bottom} {vdd})
rio vio_src vddio 1
vcore core_src 0 pwl(0 0 20n {vcore})
rcore core_src vdd 1

* REFERENCE SINK
* The chip's bias block sits on a rail of its own that does not dip.
vbias bias_sup 0 {vdd}
ibias bias_sup nbias 20u
xmb nbias nbias 0 0 sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr iref nbias 0 0 sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PIN LOAD
.include iref_pin.spice

* CONTROLS
* The sequencer's outputs held as in the TX state, through kit buffers on vdd_seq. pd falls at
* 31 ns and en rises 60 ns later, as in the wake bench. Without a sequencer ready is not judged
* here; the single macro's rail-dip bench judges it.
vpd pd_src 0 pwl(0 0 20n {vcore} 30n {vcore} 31n 0)
xbpd pd pd_src vdd 0 sg13g2_buf_2
ven en_src 0 pwl(0 0 90n 0 91n {vcore})
xben en en_src vdd_seq 0 sg13g2_buf_2
xbel elem en_src vdd_seq 0 sg13g2_buf_2
xbrx iso_rx en_src vdd_seq 0 sg13g2_buf_2
xbtx iso_tx 0 vdd_seq 0 sg13g2_buf_2

* RF PORTS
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

xtop ant0 tx0 rx0 ant1 tx1 rx1 ant2 tx2 rx2 ant3 tx3 rx3 vddio vdd 0 iref pd en
+ iso_tx iso_rx iso_tx iso_rx iso_tx iso_rx iso_tx iso_rx elem elem elem elem
+ vdd_seq seq_rst_n io_ok ug_array4

.options klu
.save v(vddio) @r.xtop.xsw0.xtl5c.r1[i] @r.xtop.xsw0.xtl5d.r1[i] @r.xtop.xsw1.xtl5c.r1[i] @r.xtop.xsw1.xtl5d.r1[i]
+ @r.xtop.xsw2.xtl5c.r1[i] @r.xtop.xsw2.xtl5d.r1[i] @r.xtop.xsw3.xtl5c.r1[i] @r.xtop.xsw3.xtl5d.r1[i]
+ @r.xtop.xsw0.xtl5a.r1[i] @r.xtop.xsw0.xtl5b.r1[i] @r.xtop.xsw1.xtl5a.r1[i] @r.xtop.xsw1.xtl5b.r1[i]
+ @r.xtop.xsw2.xtl5a.r1[i] @r.xtop.xsw2.xtl5b.r1[i] @r.xtop.xsw3.xtl5a.r1[i] @r.xtop.xsw3.xtl5b.r1[i]

.control
tran 0.1n 6u 0 1n

* HIGHEST DEVICE
let high = -@r.xtop.xsw0.xtl5c.r1[i]
let dev = -@r.xtop.xsw0.xtl5a.r1[i]
let high = (high + dev + abs(high - dev)) / 2
let dev = -@r.xtop.xsw0.xtl5b.r1[i]
let high = (high + dev + abs(high - dev)) / 2
let dev = -@r.xtop.xsw0.xtl5d.r1[i]
let high = (high + dev + abs(high - dev)) / 2
let dev = -@r.xtop.xsw1.xtl5a.r1[i]
let high = (high + dev + abs(high - dev)) / 2
let dev = -@r.xtop.xsw1.xtl5b.r1[i]
let high = (high + dev + abs(high - dev)) / 2
let dev = -@r.xtop.xsw1.xtl5c.r1[i]
let high = (high + dev + abs(high - dev)) / 2
let dev = -@r.xtop.xsw1.xtl5d.r1[i]
let high = (high + dev + abs(high - dev)) / 2
let dev = -@r.xtop.xsw2.xtl5a.r1[i]
let high = (high + dev + abs(high - dev)) / 2
let dev = -@r.xtop.xsw2.xtl5b.r1[i]
let high = (high + dev + abs(high - dev)) / 2
let dev = -@r.xtop.xsw2.xtl5c.r1[i]
let high = (high + dev + abs(high - dev)) / 2
let dev = -@r.xtop.xsw2.xtl5d.r1[i]
let high = (high + dev + abs(high - dev)) / 2
let dev = -@r.xtop.xsw3.xtl5a.r1[i]
let high = (high + dev + abs(high - dev)) / 2
let dev = -@r.xtop.xsw3.xtl5b.r1[i]
let high = (high + dev + abs(high - dev)) / 2
let dev = -@r.xtop.xsw3.xtl5c.r1[i]
let high = (high + dev + abs(high - dev)) / 2
let dev = -@r.xtop.xsw3.xtl5d.r1[i]
let high = (high + dev + abs(high - dev)) / 2

* MEANS OVER 1 NS
* As in the single macro's bench, charges are integrated on the simulator's own time points and
* resampled every 0.1 ns, so that no single time point stands for a whole nanosecond.
let q_high = integ(high)
meas tran high_before avg high from=1.3u to=1.49u
set high_before = "$&high_before"
linearize q_high
let n = length(time)
let nm1 = n - 1
let nm11 = n - 11
let tl = time[10,$&nm1]
let m_high = (q_high[10,$&nm1] - q_high[0,$&nm11]) / 1n

* From the start of the first dip to the end of the run
let in_dips = tl ge 1.5u
let peak_ma = vecmax(m_high * in_dips) * 1e3
let before_ma = $high_before * 1e3
echo "highest device before the dips: $&before_ma mA"
if before_ma lt 0.3
  echo "error: the array was not settled in TX before the dips"
  let peak_ma = 1e3
end
echo "peak_ma = $&peak_ma"
.endc
.end
