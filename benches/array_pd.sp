Ullgate array: power-down current after power-up with pd held, with the routed sequencer unpowered
.include ../spice/ug_array4.spice

* SUPPLIES
vio vio_src 0 pwl(0 0 50n {vdd})
rio vio_src vddio 1
vcore core_src 0 pwl(0 0 50n {vcore})
rcore core_src vdd 1
vdrive drive_src 0 pwl(0 0 50n {vcore})   $ the chip's own core rail for the pin drivers, not counted
rdrive drive_src vdrive 1

* REFERENCE SINK
vbias bias_sup 0 pwl(0 0 50n {vdd})   $ bench supply of the reference, not counted
ibias bias_sup nbias 20u
xmb nbias nbias 0 0 sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ long channel, flat at any iref voltage
xmr iref nbias 0 0 sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PIN LOAD
.include iref_pin.spice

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

* PINS
* pd follows the core rail up and stays high, the clock is stopped and every element is enabled
vpd pd_src 0 pwl(0 0 50n {vcore})
xbpd pd pd_src vdrive 0 sg13g2_buf_2
xbclk clk 0 vdrive 0 sg13g2_buf_2
vtr tr_src 0 pwl(0 0 50n {vcore})
xbtr tr tr_src vdrive 0 sg13g2_buf_2
xbel elem_en tr_src vdrive 0 sg13g2_buf_2

* SEQUENCER ON VDD_SEQ
.include ../spice/ug_seq4_routed.spice
xseq clk en io_ok pd ready seq_rst_n tr elem_en elem_en elem_en elem_en elem3 elem2 elem1 elem0 0 0
+ iso_rx3 iso_rx2 iso_rx1 iso_rx0 iso_tx3 iso_tx2 iso_tx1 iso_tx0 0 0 vdd_seq 0 ug_seq4_routed
xbready ready_chip ready vdrive 0 sg13g2_buf_2

xtop ant0 tx0 rx0 ant1 tx1 rx1 ant2 tx2 rx2 ant3 tx3 rx3 vddio vdd 0 iref pd en
+ iso_tx0 iso_rx0 iso_tx1 iso_rx1 iso_tx2 iso_rx2 iso_tx3 iso_rx3 elem0 elem1 elem2 elem3
+ vdd_seq seq_rst_n io_ok ug_array4

.options klu

.control
save v(vdd_seq) i(vio) i(vcore)
tran 1n 0.5u

* As in the single macro's bench, the current falls slowly as the leakage paths settle, so
* this early read is the higher one.
meas tran io_up avg i(vio) from=0.4u to=0.5u
meas tran core_up avg i(vcore) from=0.4u to=0.5u
meas tran seq_v find v(vdd_seq) at=0.5u
let idd_ua = -1e6 * (io_up + core_up)
echo "idd_ua = $&idd_ua"
.endc
.end
