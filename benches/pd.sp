Ullgate power-down current of the whole macro on both supplies
.include ../spice/ug_top.spice

* SUPPLIES
vio vio_src 0 pwl(0 0 50n {vdd})
rio vio_src vddio 1
vcore core_src 0 pwl(0 0 50n {vcore})
rcore core_src vdd 1
vdrive drive_src 0 pwl(0 0 50n {vcore})   $ the chip's own core rail for the pd driver, not counted
rdrive drive_src vdrive 1

* REFERENCE SINK
vbias bias_sup 0 pwl(0 0 50n {vdd})   $ bench supply of the reference, not counted
ibias bias_sup nbias 20u
xmb nbias nbias 0 0 sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ long channel, flat at any iref voltage
xmr iref nbias 0 0 sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RF PORTS
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

* PD
* Power-up into power-down with the clock stopped, then pd released into the TX
* state, then pd asserted again from TX with the clock running. The sequencer
* raises en 75 to 100 ns after the release (reset delay and synchroniser) and
* ready 64 cycles later, near 2.75 us, so pd is asserted again at 2.9 us.
vpd pd_src 0 pwl(0 {vcore} 2u {vcore} 2.001u 0 2.9u 0 2.901u {vcore})
xbpd pd pd_src vdrive 0 sg13g2_buf_2
vclk clk_src 0 pulse(0 {vcore} 2.005u 100p 100p 4.9n 10n)
xbclk clk clk_src vdrive 0 sg13g2_buf_2
vtr tr_src 0 {vcore}   $ TX selected
xbtr tr tr_src vdrive 0 sg13g2_buf_2

* SEQUENCER ON VDD_SEQ
* The routed sequencer in kit cells. gap_sel and wake_sel are tied low for a
* gap of 2 and a wait of 64 cycles, and ready goes to a gate of the chip.
.include ../spice/ug_seq_routed.spice
xseq clk en iso_rx iso_tx pd ready seq_rst_n tr 0 0 0 0 vdd_seq 0 ug_seq_routed
xbready ready_chip ready vdrive 0 sg13g2_buf_2

xtop ant tx rx vddio vdd 0 iref pd en iso_tx iso_rx vdd_seq seq_rst_n ug_top

.control
save v(vdd_seq) v(xtop.vbase) v(ready) i(vio) i(vcore) @r.xtop.xtl5c.r1[i] @r.xtop.xtl5d.r1[i]
* Steps are held to 200 ps at most. After a longer step, the cut at a clock
* edge of the sequencer ended in "timestep too small" in an on HBT's
* self-heating at the typical and fast corners.
tran 1n 6.3u 0 200p

* FROM POWER-UP
meas tran io_up avg i(vio) from=1.5u to=2u
meas tran core_up avg i(vcore) from=1.5u to=2u
let up_ua = -1e6 * (io_up + core_up)

* TX STATE
* The RX pair must carry its current before pd, else the entry proves nothing.
* It is read over the last ten clock cycles before pd, to average the edge
* ringing, and counts as zero unless ready rose before that window.
let t_ready = -1
meas tran t_ready when v(ready)=0.6 rise=1
let ready_us = t_ready * 1e6
let rx_pair = -@r.xtop.xtl5c.r1[i] - @r.xtop.xtl5d.r1[i]
meas tran rx_pair_on avg rx_pair from=2.8u to=2.9u
let settled = (t_ready gt 0) * (t_ready lt 2.8u)
let rx_pair_ma = rx_pair_on * 1e3 * settled

* FROM TX WITH THE CLOCK RUNNING
* Read 3 us after pd, once vbase and vdd_seq have decayed
meas tran io_tx avg i(vio) from=5.8u to=6.3u
meas tran core_tx avg i(vcore) from=5.8u to=6.3u
meas tran io_early avg i(vio) from=4.8u to=5.3u
meas tran core_early avg i(vcore) from=4.8u to=5.3u
let tx_ua = -1e6 * (io_tx + core_tx)
let early_ua = -1e6 * (io_early + core_early)
meas tran seq_v find v(vdd_seq) at=6.3u

let idd_ua = (up_ua + tx_ua + abs(up_ua - tx_ua)) / 2
echo "pd_from_powerup_ua = $&up_ua"
echo "ready_us = $&ready_us"
echo "rx_pair_ma = $&rx_pair_ma"
echo "pd_from_tx_early_ua = $&early_ua"
echo "pd_from_tx_ua = $&tx_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
