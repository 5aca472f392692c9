* ug_switch RF part of one Ullgate SPDT: lines, shunt cells and their level shifters

.include ug_tline.spice
.include ug_ls.spice
.include ug_shunt.spice

.subckt ug_switch ant tx rx vbase iso_tx iso_rx pd vdd vddio gnd
+ z1=55 z2=50 z3=90 d3=45 z5=90 q3=20 q5=20
* Line impedances and stub length chosen at ss, wcs passives and 125 C, where the loss is worst,
* with the extracted shunt cell, whose emitter capacitance shortens TL3. TL3 and TL5 stay at
* 90 ohm, 3.1 um of TopMetal2 over Metal1, because a narrower line loses more than Q = 20 says.

* TX BRANCH
xtl1t ant at gnd ug_tline z0={z1} deg=90
xtl2t at tx gnd ug_tline z0={z2} deg=90
xq1 at b1 byp1 onb1 vbase gnd ug_shunt
xq2 tx b2 byp2 onb2 vbase gnd ug_shunt

* RX BRANCH
xtl1r ant ar gnd ug_tline z0={z1} deg=90
xtl2r ar rx gnd ug_tline z0={z2} deg=90
xq3 ar b3 byp3 onb3 vbase gnd ug_shunt
xq4 rx b4 byp4 onb4 vbase gnd ug_shunt

* SHORTED STUBS ON THE SHUNT NODES
xtl3a at gnd gnd ug_tline z0={z3} deg={d3} q={q3}
xtl3b tx gnd gnd ug_tline z0={z3} deg={d3} q={q3}
xtl3c ar gnd gnd ug_tline z0={z3} deg={d3} q={q3}
xtl3d rx gnd gnd ug_tline z0={z3} deg={d3} q={q3}

* BASE STUBS, shorted at 140 GHz by the bypass in each shunt
xtl5a b1 byp1 gnd ug_tline z0={z5} deg=90 q={q5}
xtl5b b2 byp2 gnd ug_tline z0={z5} deg=90 q={q5}
xtl5c b3 byp3 gnd ug_tline z0={z5} deg=90 q={q5}
xtl5d b4 byp4 gnd ug_tline z0={z5} deg=90 q={q5}

* LEVEL SHIFTERS, one beside each shunt cell
xls1 iso_tx pd on1 onb1 vdd vddio gnd ug_ls
xls2 iso_tx pd on2 onb2 vdd vddio gnd ug_ls
xls3 iso_rx pd on3 onb3 vdd vddio gnd ug_ls
xls4 iso_rx pd on4 onb4 vdd vddio gnd ug_ls
cwire_onb1 onb1 gnd 5f   $ estimate, shifter output to both driver gates
cwire_onb2 onb2 gnd 5f
cwire_onb3 onb3 gnd 5f
cwire_onb4 onb4 gnd 5f
cwire_on1 on1 gnd 2f     $ estimate
cwire_on2 on2 gnd 2f
cwire_on3 on3 gnd 2f
cwire_on4 on4 gnd 2f
.ends ug_switch
