Ullgate power-down current after power-up with pd held, with the routed sequencer unpowered
.include ../spice/ug_top.spice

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
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

* PINS
* pd follows the core rail up and stays high, and the clock is stopped
vpd pd_src 0 pwl(0 0 50n {vcore})
xbpd pd pd_src vdrive 0 sg13g2_buf_2
xbclk clk 0 vdrive 0 sg13g2_buf_2
vtr tr_src 0 pwl(0 0 50n {vcore})
xbtr tr tr_src vdrive 0 sg13g2_buf_2

* SEQUENCER ON VDD_SEQ
.include ../spice/ug_seq_routed.spice
xseq clk en io_ok iso_rx iso_tx pd ready seq_rst_n tr 0 0 0 0 vdd_seq 0 ug_seq_routed
xbready ready_chip ready vdrive 0 sg13g2_buf_2

xtop ant tx rx vddio vdd 0 iref pd en iso_tx iso_rx vdd_seq seq_rst_n io_ok ug_top

.options klu

.control
save v(vdd_seq) i(vio) i(vcore)
tran 1n 0.5u

* The current falls by about 7% from 0.4 to 2 us as the leakage paths settle,
* so this early read is the higher one.
meas tran io_up avg i(vio) from=0.4u to=0.5u
meas tran core_up avg i(vcore) from=0.4u to=0.5u
meas tran seq_v find v(vdd_seq) at=0.5u
let idd_ua = -1e6 * (io_up + core_up)
echo "idd_ua = $&idd_ua"
.endc
.end
