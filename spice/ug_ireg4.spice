* ug_ireg4 shared base-current regulator of the four-element array

.include ug_ireg.spice
.include ug_ls.spice
.include ug_shunt.spice

.subckt ug_ireg4 vbase0 vbase1 vbase2 vbase3 elem0 elem1 elem2 elem3 en pd iref vdd vddio gnd io_ok vdd_seq

* MASTER LEG
* ug_ireg holds its own leg at 0.8 mA and carries the rail-good detector. Its pass gate is
* shared with the four element legs, which copy its current by matching, so one element's
* enable never moves the current of another.
xmaster vmaster en pd iref vdd vddio gnd io_ok vdd_seq gate ug_ireg

* The master drives a replica of one on-pair through a copy of the leg switch, so that its
* pass device sits at the drain voltage of the element legs at every corner.
xrepsw vmaster vddio vrep gnd sg13_hv_nmos w=100u l=0.45u as=34p ad=34p ps=200.68u pd=200.68u
xrepa gnd repba repba gnd vrep gnd ug_shunt
xrepb gnd repbb repbb gnd vrep gnd ug_shunt

* ELEMENT LEGS
* Each leg copies the master with a pass device, sense resistor and drain voltage of its own.
* A disabled leg keeps its current and steers it into a dump resistor, because turning the
* pass device off moved the shared gate through its channel charge and the other legs by 22%.
* The last driver stage pulls up hard and down weakly, so a path closes within a gate delay
* and opens over tens of ns, and the drain is never left open.
* Each pass gate sees the shared gate through about 200 kohm. Wired straight to the shared gate,
* the four gates cost the loop 17 degrees of phase margin. A capacitor from each gate to the
* rail cut the ripple but loaded the master's gate, which then overshot on wake-up.

* ELEMENT 0
xls0 elem0 pd en0 enb0 vdd vddio gnd ug_ls
xi0ap off0 en0 vddio vddio sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi0an off0 en0 gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi0bp on0 off0 vddio vddio sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi0bn on0 off0 gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi0cp gs0 off0 vddio vddio sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xi0cn gs0 off0 gnd gnd sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi0dp gd0 on0 vddio vddio sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xi0dn gd0 on0 gnd gnd sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrs0 vddio vs0 gnd rppd w=4u l=9.35u                   $ 625 ohm, as the master's sense resistor
xrg0 gate g0 gnd rhigh w=0.5u l=74u                  $ about 200 kohm
xpass0 d0 g0 vs0 vs0 sg13_hv_pmos w=200u l=0.5u as=68p ad=68p ps=400.68u pd=400.68u
xsw0 d0 gs0 vbase0 gnd sg13_hv_nmos w=100u l=0.45u as=34p ad=34p ps=200.68u pd=200.68u
xdump0 d0 gd0 dump0 gnd sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrdump0 dump0 gnd gnd rppd w=4u l=24u                    $ 1.6 kohm, near the element's own vbase at 0.8 mA
xoff0 vbase0 off0 gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcres0 vbase0 gnd cap_cmim w=88u l=88u                 $ 11.6 pF, 10 pF at the low cap corner

* ELEMENT 1
xls1 elem1 pd en1 enb1 vdd vddio gnd ug_ls
xi1ap off1 en1 vddio vddio sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi1an off1 en1 gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1bp on1 off1 vddio vddio sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi1bn on1 off1 gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1cp gs1 off1 vddio vddio sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xi1cn gs1 off1 gnd gnd sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi1dp gd1 on1 vddio vddio sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xi1dn gd1 on1 gnd gnd sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrs1 vddio vs1 gnd rppd w=4u l=9.35u
xrg1 gate g1 gnd rhigh w=0.5u l=74u
xpass1 d1 g1 vs1 vs1 sg13_hv_pmos w=200u l=0.5u as=68p ad=68p ps=400.68u pd=400.68u
xsw1 d1 gs1 vbase1 gnd sg13_hv_nmos w=100u l=0.45u as=34p ad=34p ps=200.68u pd=200.68u
xdump1 d1 gd1 dump1 gnd sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrdump1 dump1 gnd gnd rppd w=4u l=24u
xoff1 vbase1 off1 gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcres1 vbase1 gnd cap_cmim w=88u l=88u

* ELEMENT 2
xls2 elem2 pd en2 enb2 vdd vddio gnd ug_ls
xi2ap off2 en2 vddio vddio sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2an off2 en2 gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2bp on2 off2 vddio vddio sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2bn on2 off2 gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2cp gs2 off2 vddio vddio sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xi2cn gs2 off2 gnd gnd sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2dp gd2 on2 vddio vddio sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xi2dn gd2 on2 gnd gnd sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrs2 vddio vs2 gnd rppd w=4u l=9.35u
xrg2 gate g2 gnd rhigh w=0.5u l=74u
xpass2 d2 g2 vs2 vs2 sg13_hv_pmos w=200u l=0.5u as=68p ad=68p ps=400.68u pd=400.68u
xsw2 d2 gs2 vbase2 gnd sg13_hv_nmos w=100u l=0.45u as=34p ad=34p ps=200.68u pd=200.68u
xdump2 d2 gd2 dump2 gnd sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrdump2 dump2 gnd gnd rppd w=4u l=24u
xoff2 vbase2 off2 gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcres2 vbase2 gnd cap_cmim w=88u l=88u

* ELEMENT 3
xls3 elem3 pd en3 enb3 vdd vddio gnd ug_ls
xi3ap off3 en3 vddio vddio sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi3an off3 en3 gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi3bp on3 off3 vddio vddio sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi3bn on3 off3 gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi3cp gs3 off3 vddio vddio sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xi3cn gs3 off3 gnd gnd sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi3dp gd3 on3 vddio vddio sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xi3dn gd3 on3 gnd gnd sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrs3 vddio vs3 gnd rppd w=4u l=9.35u
xrg3 gate g3 gnd rhigh w=0.5u l=74u
xpass3 d3 g3 vs3 vs3 sg13_hv_pmos w=200u l=0.5u as=68p ad=68p ps=400.68u pd=400.68u
xsw3 d3 gs3 vbase3 gnd sg13_hv_nmos w=100u l=0.45u as=34p ad=34p ps=200.68u pd=200.68u
xdump3 d3 gd3 dump3 gnd sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrdump3 dump3 gnd gnd rppd w=4u l=24u
xoff3 vbase3 off3 gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcres3 vbase3 gnd cap_cmim w=88u l=88u

* WIRE LOADS
cw_gate gate gnd 120f      $ estimate, gate line across the five legs
cw_vbase0 vbase0 gnd 150f  $ estimate, leg to the element's four shunts
cw_vbase1 vbase1 gnd 150f
cw_vbase2 vbase2 gnd 150f
cw_vbase3 vbase3 gnd 150f
cw_vrep vrep gnd 20f       $ estimate
.ends ug_ireg4
