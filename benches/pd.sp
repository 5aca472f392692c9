Ullgate power-down current entered from the TX state, with the routed sequencer acting
.include ../spice/ug_top.spice

* SUPPLIES
vio vio_src 0 {vdd}
rio vio_src vddio 1
vcore core_src 0 {vcore}
rcore core_src vdd 1
vdrive drive_src 0 {vcore}   $ the chip's own core rail for the pin drivers, not counted
rdrive drive_src vdrive 1

* REFERENCE SINK
vbias bias_sup 0 {vdd}   $ bench supply of the reference, not counted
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
* The run starts settled in TX. pd is asserted in the low phase of the sixth
* clock cycle, and the clock stops two cycles later, since a stopped sequencer
* draws nothing from the switched rail once the header is open.
.param t_pd = 62n
vpd pd_src 0 pwl(0 0 {t_pd} 0 {t_pd+1n} {vcore})
xbpd pd pd_src vdrive 0 sg13g2_buf_2
vclk clk_src 0 pulse(0 {vcore} 5n 100p 100p 4.9n 10n 8)
xbclk clk clk_src vdrive 0 sg13g2_buf_2
vtr tr_src 0 {vcore}   $ TX selected
xbtr tr tr_src vdrive 0 sg13g2_buf_2

* SEQUENCER ON VDD_SEQ
* The routed sequencer in kit cells, started from the register values that a
* gate-level run of the same netlist reaches in TX. Its own wake-up is left out
* because each clock cycle of its 181 cells costs the simulator over 100 time
* points. gap_sel and wake_sel are tied low, and ready goes to a gate
* of the chip.
.include ../spice/ug_seq_routed.spice
.include ../spice/ug_seq_routed_tx.ic

* ug_pgate released, as it is in TX. Its level sense has hysteresis, and the
* operating point found no solution without these.
.ic v(xtop.xpg.trip)=0 v(xtop.xpg.ok)={vcore} v(xtop.xpg.okb)=0 v(xtop.xpg.run)={vcore}
.ic v(xtop.xpg.rc)={vcore} v(xtop.xpg.rcb)=0 v(seq_rst_n)={vcore}
.ic v(xtop.xpg.held)={vcore} v(xtop.xpg.clear)=0
* The regulator's rail-good detector has hysteresis too, and it has found the rail good in TX.
.ic v(xtop.xreg.dbad)=0 v(xtop.xreg.good)={vdd} v(xtop.xreg.goodb)=0 v(xtop.xreg.dly)={vdd}
.ic v(xtop.xreg.iogood)={vdd} v(xtop.xreg.iookb)=0 v(io_ok)={vcore}
xseq clk en io_ok iso_rx iso_tx pd ready seq_rst_n tr 0 0 0 0 vdd_seq 0 ug_seq_routed
xbready ready_chip ready vdrive 0 sg13g2_buf_2

xtop ant tx rx vddio vdd 0 iref pd en iso_tx iso_rx vdd_seq seq_rst_n io_ok ug_top

.options klu

.control
save v(vdd_seq) v(xtop.vbase) v(ready) v(en) i(vio) i(vcore) @r.xtop.xsw.xtl5c.r1[i] @r.xtop.xsw.xtl5d.r1[i]
tran 1n 0.5u

* TX STATE
* The RX pair must carry its current before pd, else the entry proves nothing.
* It is read over the five clock cycles before pd, to average the edge ringing,
* and counts as zero unless ready and en stayed high through them.
let rx_pair = -@r.xtop.xsw.xtl5c.r1[i] - @r.xtop.xsw.xtl5d.r1[i]
meas tran rx_pair_on avg rx_pair from=12n to=62n
meas tran ready_low min v(ready) from=12n to=62n
meas tran en_low min v(en) from=12n to=62n
let settled = (ready_low gt 0.6) * (en_low gt 0.6)
let rx_pair_ma = rx_pair_on * 1e3 * settled

* FROM TX
* Read once vbase and vdd_seq have decayed, with the clock stopped. A run to
* 1 us read the same within 1%, and so did one with the clock left running.
meas tran io_tx avg i(vio) from=0.4u to=0.5u
meas tran core_tx avg i(vcore) from=0.4u to=0.5u
meas tran io_early avg i(vio) from=0.2u to=0.3u
meas tran core_early avg i(vcore) from=0.2u to=0.3u
meas tran seq_v find v(vdd_seq) at=0.5u
meas tran vbase_v find v(xtop.vbase) at=0.5u
let idd_ua = -1e6 * (io_tx + core_tx)
let early_ua = -1e6 * (io_early + core_early)
echo "rx_pair_ma = $&rx_pair_ma"
echo "pd_from_tx_early_ua = $&early_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
