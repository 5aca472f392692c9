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
* state, then pd asserted again from TX with the clock running.
vpd pd_src 0 pwl(0 {vcore} 2u {vcore} 2.001u 0 2.6u 0 2.601u {vcore})
xbpd pd pd_src vdrive 0 sg13g2_buf_2
vclk clk 0 pulse(0 {vcore} 2.005u 100p 100p 4.9n 10n)

* SEQUENCER ON VDD_SEQ
* Twenty kit registers stand in for the sequencer's flip-flops. Seventeen toggle
* at every clock edge, and three hold the TX state and drive the output buffers,
* so their leakage reaches the header as it would.
xff1 q1 qn1 clk qn1 seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xff2 q2 qn2 clk qn2 seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xff3 q3 qn3 clk qn3 seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xff4 q4 qn4 clk qn4 seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xff5 q5 qn5 clk qn5 seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xff6 q6 qn6 clk qn6 seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xff7 q7 qn7 clk qn7 seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xff8 q8 qn8 clk qn8 seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xff9 q9 qn9 clk qn9 seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xff10 q10 qn10 clk qn10 seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xff11 q11 qn11 clk qn11 seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xff12 q12 qn12 clk qn12 seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xff13 q13 qn13 clk qn13 seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xff14 q14 qn14 clk qn14 seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xff15 q15 qn15 clk qn15 seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xff16 q16 qn16 clk qn16 seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xff17 q17 qn17 clk qn17 seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
von on_src 0 {vcore}
xfen q_en qn_en clk on_src seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xftx q_tx qn_tx clk 0 seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xfrx q_rx qn_rx clk on_src seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xben en q_en vdd_seq 0 sg13g2_buf_2
xbtx iso_tx q_tx vdd_seq 0 sg13g2_buf_2
xbrx iso_rx q_rx vdd_seq 0 sg13g2_buf_2

xtop ant tx rx vddio vdd 0 iref pd en iso_tx iso_rx vdd_seq seq_rst_n ug_top

.control
save v(vdd_seq) v(xtop.vbase) i(vio) i(vcore) @r.xtop.xtl5c.r1[i] @r.xtop.xtl5d.r1[i]
tran 1n 6u

* FROM POWER-UP
meas tran io_up avg i(vio) from=1.5u to=2u
meas tran core_up avg i(vcore) from=1.5u to=2u
let up_ua = -1e6 * (io_up + core_up)

* TX STATE
* The RX pair must carry its current before pd, else the entry proves nothing.
let rx_pair = -@r.xtop.xtl5c.r1[i] - @r.xtop.xtl5d.r1[i]
meas tran tx_pair avg rx_pair from=2.5u to=2.6u
let tx_pair_ma = tx_pair * 1e3

* FROM TX WITH THE CLOCK RUNNING
* Read 3 us after pd, once vbase and vdd_seq have decayed
meas tran io_tx avg i(vio) from=5.5u to=6u
meas tran core_tx avg i(vcore) from=5.5u to=6u
meas tran io_early avg i(vio) from=4.5u to=5u
meas tran core_early avg i(vcore) from=4.5u to=5u
let tx_ua = -1e6 * (io_tx + core_tx)
let early_ua = -1e6 * (io_early + core_early)
meas tran seq_v find v(vdd_seq) at=6u

let idd_ua = (up_ua + tx_ua + abs(up_ua - tx_ua)) / 2
echo "pd_from_powerup_ua = $&up_ua"
echo "pd_tx_pair_ma = $&tx_pair_ma"
echo "pd_from_tx_early_ua = $&early_ua"
echo "pd_from_tx_ua = $&tx_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
