* ug_ls core to I/O level shifter with power-down and core-loss hold

.subckt ug_ls in pd out outb vdd vddio gnd
* CORE INPUT
xinvn inb in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvp inb in gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NOR of inb and pd, high only when in=1 and pd=0
xnorp1 nor1 pd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnorp2 on inb nor1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnorn1 on pd gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnorn2 on inb gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xonp onb on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xonn onb on gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LATCH ON VDDIO
* Pull-downs far stronger than the loads, so a 1.08 V gate still flips the latch at ss and -40 C
xmn1 outb on gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2 out onb gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp1 out outb vddio vddio sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ weak load
xmp2 outb out vddio vddio sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ weak load

* HOLD OFF WITHOUT CORE SUPPLY
* Always-on sink sets the off state when vddio rises with the core supply down
xhold out vddio gnd gnd sg13_hv_nmos w=0.3u l=60u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ about 1 uA against the on-state load

* The latch keeps an on state when the core supply drops, since both inputs then float low.
* lost rises only in the on state with vdd absent, and the clamp then overrides the load PMOS.
xdetp lost outb vddio vddio sg13_hv_pmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ sub-uA, on state only
xdetn lost vdd gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclamp out lost gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* WIRE LOADS
cw_inb inb gnd 1f     $ estimate
cw_nor1 nor1 gnd 0.5f
cw_on on gnd 2f       $ estimate, NOR output to the inverter and a latch pull-down
cw_onb onb gnd 1f
cw_out out gnd 2f     $ estimate, cross-coupling inside the cell
cw_outb outb gnd 2f   $ estimate, cross-coupling and detector gate
cw_lost lost gnd 1f
.ends ug_ls
