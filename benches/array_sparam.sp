Ullgate array: S-parameters of element 0 inside the array, TX and RX states, all elements on
.include ../spice/ug_array4.spice

.param isotx=0 isorx=1

* SUPPLIES
vio vio_src 0 {vdd}
rio vio_src vddio 1
vcore core_src 0 {vcore}
rcore core_src vdd 1

* REFERENCE CURRENT SINK
* Long channel keeps the mirror within 1% of 20 uA over the iref pin voltage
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
* Element 0 is measured. The other elements' ports end in 50 ohm, and their states follow element 0's.
v1 ant0 0 dc 0 ac 1 portnum 1 z0 50
v2 tx0 0 dc 0 ac 1 portnum 2 z0 50
v3 rx0 0 dc 0 ac 1 portnum 3 z0 50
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
* The single macro's guide (benches/op_guide.spice), on the master regulator's detector
vguide op_guide 0 {vdd}
rguide op_guide xtop.xreg.xmaster.dly 1 ac=1e15

.control
set wr_singlescale
set wr_vecnames

* TX STATE
op
* The guide must not have held the detector against its own output.
let good_share = v(xtop.xreg.xmaster.good) / v(vddio)
let guide_ua = abs(i(vguide)) * 1e6
echo "operating-point guide: $&guide_ua uA, detector output at $&good_share of vddio"
if good_share lt 0.9
  echo "error: the operating-point guide held the rail-good detector against its own output"
  let good_share = guide_against_detector
end
sp lin 121 110e9 170e9
wrdata sparam_tx.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

* RX STATE
alterparam isotx=1
alterparam isorx=0
reset
sp lin 121 110e9 170e9
wrdata sparam_rx.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
