Ullgate array: settled base current of every on-device, TX and RX states, all elements on
.include ../spice/ug_array4.spice

.param isotx=0 isorx=1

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
xbel elem en_src vdd_seq 0 sg13g2_buf_2
xbpd pd 0 vdd 0 sg13g2_buf_2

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

* OPERATING-POINT GUIDE
* As in benches/op_guide.spice, on the master regulator's detector
vguide op_guide 0 {vdd}
rguide op_guide xtop.xreg.xmaster.dly 1

.control
let base_max = 0
let base_min = 1
let base_sum = 0
let n_on = 0

* TX STATE, the RX pairs on
op
let good_share = v(xtop.xreg.xmaster.good) / v(vddio)
if good_share lt 0.9
  echo "error: the operating-point guide held the rail-good detector against its own output"
  let good_share = guide_against_detector
end
let ib_c = -@r.xtop.xsw0.xtl5c.r1[i]
let ib_d = -@r.xtop.xsw0.xtl5d.r1[i]
echo "element 0, TX state: $&ib_c A and $&ib_d A"
let high = (ib_c + ib_d + abs(ib_c - ib_d)) / 2
let low = (ib_c + ib_d - abs(ib_c - ib_d)) / 2
let base_max = (base_max + high + abs(base_max - high)) / 2
let base_min = (base_min + low - abs(base_min - low)) / 2
let base_sum = base_sum + ib_c + ib_d
let n_on = n_on + 2
let ib_c = -@r.xtop.xsw1.xtl5c.r1[i]
let ib_d = -@r.xtop.xsw1.xtl5d.r1[i]
echo "element 1, TX state: $&ib_c A and $&ib_d A"
let high = (ib_c + ib_d + abs(ib_c - ib_d)) / 2
let low = (ib_c + ib_d - abs(ib_c - ib_d)) / 2
let base_max = (base_max + high + abs(base_max - high)) / 2
let base_min = (base_min + low - abs(base_min - low)) / 2
let base_sum = base_sum + ib_c + ib_d
let n_on = n_on + 2
let ib_c = -@r.xtop.xsw2.xtl5c.r1[i]
let ib_d = -@r.xtop.xsw2.xtl5d.r1[i]
echo "element 2, TX state: $&ib_c A and $&ib_d A"
let high = (ib_c + ib_d + abs(ib_c - ib_d)) / 2
let low = (ib_c + ib_d - abs(ib_c - ib_d)) / 2
let base_max = (base_max + high + abs(base_max - high)) / 2
let base_min = (base_min + low - abs(base_min - low)) / 2
let base_sum = base_sum + ib_c + ib_d
let n_on = n_on + 2
let ib_c = -@r.xtop.xsw3.xtl5c.r1[i]
let ib_d = -@r.xtop.xsw3.xtl5d.r1[i]
echo "element 3, TX state: $&ib_c A and $&ib_d A"
let high = (ib_c + ib_d + abs(ib_c - ib_d)) / 2
let low = (ib_c + ib_d - abs(ib_c - ib_d)) / 2
let base_max = (base_max + high + abs(base_max - high)) / 2
let base_min = (base_min + low - abs(base_min - low)) / 2
let base_sum = base_sum + ib_c + ib_d
let n_on = n_on + 2

* RX STATE, the TX pairs on
alterparam isotx=1
alterparam isorx=0
reset
op
let ib_a = -@r.xtop.xsw0.xtl5a.r1[i]
let ib_b = -@r.xtop.xsw0.xtl5b.r1[i]
echo "element 0, RX state: $&ib_a A and $&ib_b A"
let high = (ib_a + ib_b + abs(ib_a - ib_b)) / 2
let low = (ib_a + ib_b - abs(ib_a - ib_b)) / 2
let base_max = (base_max + high + abs(base_max - high)) / 2
let base_min = (base_min + low - abs(base_min - low)) / 2
let base_sum = base_sum + ib_a + ib_b
let n_on = n_on + 2
let ib_a = -@r.xtop.xsw1.xtl5a.r1[i]
let ib_b = -@r.xtop.xsw1.xtl5b.r1[i]
echo "element 1, RX state: $&ib_a A and $&ib_b A"
let high = (ib_a + ib_b + abs(ib_a - ib_b)) / 2
let low = (ib_a + ib_b - abs(ib_a - ib_b)) / 2
let base_max = (base_max + high + abs(base_max - high)) / 2
let base_min = (base_min + low - abs(base_min - low)) / 2
let base_sum = base_sum + ib_a + ib_b
let n_on = n_on + 2
let ib_a = -@r.xtop.xsw2.xtl5a.r1[i]
let ib_b = -@r.xtop.xsw2.xtl5b.r1[i]
echo "element 2, RX state: $&ib_a A and $&ib_b A"
let high = (ib_a + ib_b + abs(ib_a - ib_b)) / 2
let low = (ib_a + ib_b - abs(ib_a - ib_b)) / 2
let base_max = (base_max + high + abs(base_max - high)) / 2
let base_min = (base_min + low - abs(base_min - low)) / 2
let base_sum = base_sum + ib_a + ib_b
let n_on = n_on + 2
let ib_a = -@r.xtop.xsw3.xtl5a.r1[i]
let ib_b = -@r.xtop.xsw3.xtl5b.r1[i]
echo "element 3, RX state: $&ib_a A and $&ib_b A"
let high = (ib_a + ib_b + abs(ib_a - ib_b)) / 2
let low = (ib_a + ib_b - abs(ib_a - ib_b)) / 2
let base_max = (base_max + high + abs(base_max - high)) / 2
let base_min = (base_min + low - abs(base_min - low)) / 2
let base_sum = base_sum + ib_a + ib_b
let n_on = n_on + 2

let base_max_ma = base_max * 1e3
let base_min_ma = base_min * 1e3
let base_mean_ma = base_sum / n_on * 1e3
let spread_pct = 100 * (base_max - base_min) / (base_sum / n_on)
echo "base_max_ma = $&base_max_ma"
echo "base_min_ma = $&base_min_ma"
echo "base_mean_ma = $&base_mean_ma"
echo "spread_pct = $&spread_pct"
.endc
.end
