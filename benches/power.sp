Ullgate active power in the settled TX state
.include ../spice/ug_top.spice

* SUPPLIES
* Ramped from zero with pd high, because the operating point in power-down with
* both rails up failed at the slow corner
vio vio_src 0 pwl(0 0 20n {vdd})
rio vio_src vddio 1
vcore core_src 0 pwl(0 0 20n {vcore})
rcore core_src vdd 1
vdrive drive_src 0 pwl(0 0 20n {vcore})   $ the chip's own core rail for the pin drivers, not counted
rdrive drive_src vdrive 1

* REFERENCE SINK
vbias bias_sup 0 pwl(0 0 20n {vdd})   $ bench supply of the reference, not counted
ibias bias_sup nbias 20u
xmb nbias nbias 0 0 sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ long channel, flat at any iref voltage
xmr iref nbias 0 0 sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PIN LOAD
.include iref_pin.spice

* RF PORTS
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

* PD RELEASED, TX SELECTED
vpd pd_src 0 pwl(0 0 20n {vcore} 40n {vcore} 41n 0)
xbpd pd pd_src vdrive 0 sg13g2_buf_2
von on_src 0 pwl(0 0 120n 0 121n {vcore})
voff off_src 0 0

* SEQUENCER ON VDD_SEQ
* Twenty kit registers stand in for the sequencer's flip-flops, each toggling at
* every edge of the 100 MHz clock, which is more activity than the sequencer has.
* The clock starts 50 ns before the read, once the base current has settled,
* because every clock edge costs the simulator far more than the settling does.
vclk clk 0 pulse(0 {vcore} 550n 100p 100p 4.9n 10n)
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
xff18 q18 qn18 clk qn18 seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xff19 q19 qn19 clk qn19 seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xff20 q20 qn20 clk qn20 seq_rst_n vdd_seq 0 sg13g2_dfrbp_1
xben en on_src vdd_seq 0 sg13g2_buf_2
xbtx iso_tx off_src vdd_seq 0 sg13g2_buf_2
xbrx iso_rx on_src vdd_seq 0 sg13g2_buf_2

xtop ant tx rx vddio vdd 0 iref pd en iso_tx iso_rx vdd_seq seq_rst_n io_ok ug_top

.options klu
.tran 1n 0.7u
.meas tran io_mw avg par('-i(vio) * v(vddio) * 1e3') from=0.6u to=0.7u
.meas tran core_mw avg par('-i(vcore) * v(vdd) * 1e3') from=0.6u to=0.7u
.meas tran active_mw param='io_mw + core_mw'

* SEQUENCER SUPPLY DROP
* From the core supply pin of the macro to vdd_seq, worst at the clock edges
.meas tran seq_drop_mv max par('(v(vdd) - v(vdd_seq)) * 1e3') from=0.6u to=0.7u
.meas tran seq_mean_drop_mv avg par('(v(vdd) - v(vdd_seq)) * 1e3') from=0.6u to=0.7u
.end
