* Four registers with the sequencer's ports: en and iso_rx rise one cycle after reset, ready one more
.subckt ug_seq_routed clk en io_ok iso_rx iso_tx pd ready rst_n tr gap_sel_1 gap_sel_0 wake_sel_1 wake_sel_0 vdd_seq vss
xhigh one vdd_seq vss sg13g2_tiehi
xtr_b tr_b tr vdd_seq vss sg13g2_inv_1
xen en clk one rst_n vdd_seq vss sg13g2_dfrbpq_1
xrx iso_rx clk tr rst_n vdd_seq vss sg13g2_dfrbpq_1
xtx iso_tx clk tr_b rst_n vdd_seq vss sg13g2_dfrbpq_1
xready ready clk en rst_n vdd_seq vss sg13g2_dfrbpq_1
.ends ug_seq_routed
