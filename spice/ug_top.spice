* ug_top Ullgate switch macro

.include ug_switch.spice
.include ug_ireg.spice
.include ug_pgate.spice

.subckt ug_top ant tx rx vddio vdd gnd iref pd en iso_tx iso_rx vdd_seq seq_rst_n io_ok
+ z1=55 z2=50 z3=90 d3=45 z5=90 q3=20 q5=20

* RF PART
xsw ant tx rx vbase iso_tx iso_rx pd vdd vddio gnd ug_switch z1={z1} z2={z2} z3={z3} d3={d3} z5={z5} q3={q3} q5={q5}

* BASE DRIVE AND SEQUENCER SUPPLY
xreg vbase en pd iref vdd vddio gnd io_ok vdd_seq vgate ug_ireg
xpg vdd pd vdd_seq seq_rst_n gnd ug_pgate
cwire_vbase vbase gnd 60f   $ estimate, vbase route to four shunts
cwire_pd pd gnd 30f         $ estimate, pd route to five shifters
cwire_en en gnd 20f         $ estimate, en route into ug_ireg
cwire_iso_tx iso_tx gnd 40f   $ estimate, route to the shifters of both TX shunts
cwire_iso_rx iso_rx gnd 40f   $ estimate, route to the shifters of both RX shunts
.ends ug_top
