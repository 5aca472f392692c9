* Three kit-named cells with stand-in devices, for the routed netlist test
.subckt sg13g2_inv_1 VDD VSS Y A
XP Y A VDD VDD sg13_lv_pmos w=1u l=130n
XN Y A VSS VSS sg13_lv_nmos w=1u l=130n
.ends
.subckt sg13g2_dfrbpq_1 Q D RESET_B CLK VDD VSS
XN Q D VSS VSS sg13_lv_nmos w=1u l=130n
.ends
.subckt sg13g2_antennanp A VDD VSS
XD1 VSS A dantenna l=780n w=780n m=1
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
