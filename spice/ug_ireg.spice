* ug_ireg base-current regulator on the I/O rail

.include ug_ls.spice

.subckt ug_ireg vbase en pd iref vdd vddio gnd io_ok vdd_seq vgp

* ENABLE
xls en pd enl enlb vdd vddio gnd ug_ls
xlswake vdd pd wakel wakelb vdd vddio gnd ug_ls   $ input tied high, so wakel is high whenever pd is low

* RAIL-GOOD DETECTOR
* A Brokaw cell compares a tap of vddio with its own bandgap, about 1 V at the tap, so the
* level holds within a few percent over process and temperature. It runs only while pd is low.
* The divider has a switch of its own, so that the cell's current and the inverters'
* crowbar current on a slow ramp never move the tap. Through a shared switch they pulled
* it down as the output switched and added 100 mV of hysteresis at fast.
xdswd dtop wakelb vddio vddio sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xdsw dsup wakelb vddio vddio sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrdh dtop dx gnd rhigh w=4u l=18u                 $ shorted once good, for the hysteresis
xrdt dx tap gnd rhigh w=4u l=237u                 $ about 20 uA, so the bases load the tap little
xrdb tap gnd gnd rhigh w=4u l=144u
xcdt dtop tap cap_cmim w=8u l=8u                  $ 98 fF, with xcdb the tap follows a fast rail edge in ratio
xcdb tap gnd cap_cmim w=10.7u l=10.7u
* The kit draws each HBT's area on its own, about 10% at one sigma whatever Nx is, so
* the 1:8 ratio is made of unit devices, 4 against 32. selft=0 because each dissipates
* under 10 uW, a few mK of self-heating.
xq1a dc1 tap de gnd npn13G2 Nx=1 selft=0
xq1b dc1 tap de gnd npn13G2 Nx=1 selft=0
xq1c dc1 tap de gnd npn13G2 Nx=1 selft=0
xq1d dc1 tap de gnd npn13G2 Nx=1 selft=0
xq2_1 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_2 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_3 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_4 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_5 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_6 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_7 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_8 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_9 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_10 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_11 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_12 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_13 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_14 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_15 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_16 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_17 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_18 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_19 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_20 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_21 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_22 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_23 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_24 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_25 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_26 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_27 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_28 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_29 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_30 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_31 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xq2_32 dc2 tap de2 gnd npn13G2 Nx=1 selft=0
xre1 de2 de gnd rppd w=4u l=105u                 $ about 8 uA a side at the level
xre2 de gnd gnd rppd w=4u l=260u                  $ PTAT part that cancels the fall of VBE with temperature
* Resistor loads follow dsup at once and keep both collectors far from saturation, which
* in a mirror-loaded cell gave the level 280 mV of hysteresis of its own.
xrl1 dsup dc1 gnd rhigh w=2u l=147u               $ 100 kohm, 0.7 V at the level, clear of saturation at 3.6 V and -40 C
xrl2 dsup dc2 gnd rhigh w=2u l=147u

* SECOND STAGE
* dbad is high while the Q2 side carries more current, and its low level is the tail
* node, so the sense is chosen for a clean high under the level, where dsup may be under
* 2 V. xdpb is 8/7 of xdpa, so equal inputs, as with no current in the cell, read
* not-good, and good needs about 2% more current on the Q1 side.
xdna dma dc1 dtl gnd sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdnb dbad dc2 dtl gnd sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdpa dma dma dsup dsup sg13_hv_pmos w=7u l=2u as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdpb dbad dma dsup dsup sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrdtl dtl gnd gnd rhigh w=1u l=176u               $ 120 kohm tail, 10 to 17 uA
xrdpu dsup dbad gnd rhigh w=0.5u l=740u          $ about 2 Mohm, not-good while the cell has no current
* dbad's low level is the tail node, 1.3 to 1.7 V under dsup, which the inverters below
* could not read at 125 C. xdps switches a VSG under dsup, inside that swing, and its
* resistor reads not-good while it is off.
xdps dok dbad dsup dsup sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrdok dok gnd gnd rhigh w=0.5u l=370u             $ about 1 Mohm
xdi1p goodb dok dsup dsup sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdi1n goodb dok gnd gnd sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdi2p good goodb dsup dsup sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdi2n good goodb gnd gnd sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdhys dtop goodb dx vddio sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdoff good wakelb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ defined low in power-down

* FAST FALL
* The Brokaw cell loses its current with the rail, so on a fall of tens of ns the level
* above reads good until the rail has gone. dref follows the rail over 100 ns, and xdff
* conducts once vddio falls a PMOS threshold under it, 0.7 to 1 V, which forces not-good
* at once. Only a fall faster than about 8 V/us opens it.
xrdref vddio dref gnd rhigh w=0.5u l=74u          $ about 200 kohm
xcdref dref gnd cap_cmim w=18u l=18u              $ 0.49 pF
xdff dfall vddio dref dref sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrdfall dfall gnd gnd rhigh w=0.5u l=370u         $ about 1 Mohm
xdfn good dfall gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dfall is held up by dref while the rail is low, so it also clears the restart delay and
* io_ok itself, where the logic on a 1.5 V rail would take tens of ns at slow.
xdclrf dly dfall gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xiof io_ok dfall gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RESTART DELAY
* The internal enable follows the rail-good level only after the delay, so the pin and the
* pin gate settle with the gate bypassed, as between pd and en. Any loss clears the delay
* at once.
xrdly good dly gnd rppd w=0.5u l=150u             $ about 80 kohm
xcdly dly gnd cap_cmim w=18u l=18u                $ 0.49 pF
xdclr dly goodb gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdclrpd dly wakelb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdo1p dlyb dly vddio vddio sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdo1n dlyb dly gnd gnd sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdo2p iogood dlyb vddio vddio sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdo2n iogood dlyb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INTERNAL ENABLE
* en from the sequencer and the delayed rail-good level. Every start, a late rail or the
* return from a dip included, runs the same path as a wake-up from power-down.
xna1p enab enl vddio vddio sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xna2p enab iogood vddio vddio sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xna1n enab enl nand gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xna2n nand iogood gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnap ena enab vddio vddio sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnan ena enab gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RAIL-GOOD TO THE CORE
* io_ok must read low whenever vddio is absent, so its node is pulled to not-good on
* vdd_seq and only the rail-good level, through a thick-oxide NMOS, pulls it the other way.
* xion2 takes io_ok low directly on a loss, ahead of the weak pull-up.
xion iookb iogood gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xion2 io_ok dlyb gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xiopu iookb gnd vdd_seq vdd_seq sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ about 1 uA, weak against xion
xiokp iookb io_ok vdd_seq vdd_seq sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ keeper
xciok iookb vdd_seq cap_cmim w=3u l=3u            $ 14 fF, holds iookb with vdd_seq as the header closes, which the weak pull-up alone did not
xioip io_ok iookb vdd_seq vdd_seq sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xioin io_ok iookb gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SENSE AND PASS
xrs vddio vs gnd rppd w=4u l=9.35u                 $ 625 ohm, one unit of the reference string
xpass vbase vgp vs vs sg13_hv_pmos w=200u l=0.5u as=68p ad=68p ps=400.68u pd=400.68u   $ VDSAT near 0.25 V at 0.8 mA

* The strap splits the pass gate from the stage-two output so that the loop probe can sit between them.
* The pass gate vgp is also a port, for the array's matched legs.
xstrap vg vgp gnd rsil w=2u l=2u                  $ about 10 ohm

* REFERENCE STRING, 40 units of the sense resistor
xrref1 vddio r1 gnd rppd w=4u l=9.35u
xrref2 r1 r2 gnd rppd w=4u l=9.35u
xrref3 r2 r3 gnd rppd w=4u l=9.35u
xrref4 r3 r4 gnd rppd w=4u l=9.35u
xrref5 r4 r5 gnd rppd w=4u l=9.35u
xrref6 r5 r6 gnd rppd w=4u l=9.35u
xrref7 r6 r7 gnd rppd w=4u l=9.35u
xrref8 r7 r8 gnd rppd w=4u l=9.35u
xrref9 r8 r9 gnd rppd w=4u l=9.35u
xrref10 r9 r10 gnd rppd w=4u l=9.35u
xrref11 r10 r11 gnd rppd w=4u l=9.35u
xrref12 r11 r12 gnd rppd w=4u l=9.35u
xrref13 r12 r13 gnd rppd w=4u l=9.35u
xrref14 r13 r14 gnd rppd w=4u l=9.35u
xrref15 r14 r15 gnd rppd w=4u l=9.35u
xrref16 r15 r16 gnd rppd w=4u l=9.35u
xrref17 r16 r17 gnd rppd w=4u l=9.35u
xrref18 r17 r18 gnd rppd w=4u l=9.35u
xrref19 r18 r19 gnd rppd w=4u l=9.35u
xrref20 r19 r20 gnd rppd w=4u l=9.35u
xrref21 r20 r21 gnd rppd w=4u l=9.35u
xrref22 r21 r22 gnd rppd w=4u l=9.35u
xrref23 r22 r23 gnd rppd w=4u l=9.35u
xrref24 r23 r24 gnd rppd w=4u l=9.35u
xrref25 r24 r25 gnd rppd w=4u l=9.35u
xrref26 r25 r26 gnd rppd w=4u l=9.35u
xrref27 r26 r27 gnd rppd w=4u l=9.35u
xrref28 r27 r28 gnd rppd w=4u l=9.35u
xrref29 r28 r29 gnd rppd w=4u l=9.35u
xrref30 r29 r30 gnd rppd w=4u l=9.35u
xrref31 r30 r31 gnd rppd w=4u l=9.35u
xrref32 r31 r32 gnd rppd w=4u l=9.35u
xrref33 r32 r33 gnd rppd w=4u l=9.35u
xrref34 r33 r34 gnd rppd w=4u l=9.35u
xrref35 r34 r35 gnd rppd w=4u l=9.35u
xrref36 r35 r36 gnd rppd w=4u l=9.35u
xrref37 r36 r37 gnd rppd w=4u l=9.35u
xrref38 r37 r38 gnd rppd w=4u l=9.35u
xrref39 r38 r39 gnd rppd w=4u l=9.35u
xrref40 r39 vref gnd rppd w=4u l=9.35u

* The reference node is held to the rail, so a fast rail edge reaches both inputs together.
xcref vref vddio cap_cmim w=36u l=36u              $ 1.9 pF
xswref vcas enab vref vddio sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 20 uA at a few mV

* REFERENCE PIN
* iref leaves through a common-gate NMOS whose gate is referred to ground, so rail ripple and the
* fall of vref after enable never move the pin, and the route capacitance on the pin draws no
* charge from vref.
xcg vcas pgate iref gnd sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u   $ weak inversion at 20 uA, wide to charge the pin quickly
* While the internal enable (en and the rail-good level) is low the drain is held at the rail,
* so the pin settles at its working voltage before the enable. vref is still at the rail when
* the enable rises, and the drain changes over without a step.
xswrail vcas ena vddio vddio sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* PIN GATE BIAS
* Two diodes fed from the rail, on whenever pd is low. The stack moves about a quarter of a rail
* step, so the gate sees it through a filter of about a microsecond once the internal enable
* is high. The filter is bypassed while it is low, so the gate settles before every start.
xpbsw ptop wakelb vddio vddio sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrpb ptop pstack gnd rhigh w=1u l=8u               $ about 11 kohm, 40 to 90 uA over the corners
xpd1 pstack pstack pmid gnd sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpd2 pmid pmid gnd gnd sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpboff pstack wakelb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpgbyp pgate ena pstack pstack sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpgres pgate wakelb pstack vddio sg13_hv_pmos w=0.3u l=50u as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ a few Mohm in the triode region
xcpg pgate gnd cap_cmim w=18u l=18u                $ 0.49 pF, well above the gate's 8 fF to the drain

* BIAS
* The bias runs from the rail through rhigh, because all of iref must pass through the reference string.
xbsw bt enab vddio vddio sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrb bt nb gnd rhigh w=1u l=140u                    $ about 11 uA into the diode
xnb nb nb gnd gnd sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnboff nb enab gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* STAGE ONE, NMOS pair with its common mode 0.5 V under the rail
xtail tail nb gnd gnd sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 1:1 with the bias diode
xin1 m1 vs tail gnd sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u     $ weak inversion for gm
xin2 o1 vref tail gnd sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xld1 m1 m1 vddio vddio sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ low VSG keeps the pair saturated
xld2 o1 m1 vddio vddio sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* STAGE TWO, rail-referred common source
xcs vg o1 vddio vddio sg13_hv_pmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u  $ 8x the load density, no systematic offset
xsink1 vg nb gnd gnd sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsink2 vg nb gnd gnd sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsink3 vg nb gnd gnd sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsink4 vg nb gnd gnd sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* COMPENSATION
xcc vg cz cap_cmim w=22u l=22u                     $ 0.73 pF, UGF 11.6 to 19.2 MHz at the three corners, 9.9 MHz at ss and 125 C
xrz cz o1 gnd rppd w=1u l=20u                      $ 5.2 kohm, near 1/gm of stage two

* RESERVOIR
xcres vbase gnd cap_cmim w=88u l=88u               $ 11.6 pF, 10 pF at the low cap corner

* POWER-DOWN CLAMPS
xgoff vg ena vddio vddio sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo1off o1 ena vddio vddio sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xvboff vbase enab gnd gnd sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* WIRE LOADS
cw_vs vs gnd 40f       $ estimate, sense node to the pass source and pair
cw_vref vref gnd 20f   $ estimate
cw_vg vg gnd 30f       $ estimate, pass gate route
cw_o1 o1 gnd 10f       $ estimate
cw_nb nb gnd 20f       $ estimate, bias line to tail and sinks
cw_enl enl gnd 2f      $ estimate
cw_enlb enlb gnd 1f    $ estimate
cw_ena ena gnd 15f     $ estimate, internal enable to the stage clamps and the pin switches
cw_enab enab gnd 25f   $ estimate, internal enable to the reference, bias and vbase switches
cw_dsup dsup gnd 10f   $ estimate
cw_dtop dtop gnd 5f    $ estimate
cw_dbad dbad gnd 3f    $ estimate
cw_dok dok gnd 3f      $ estimate
cw_dlyb dlyb gnd 3f    $ estimate
cw_dfall dfall gnd 8f   $ estimate, to three gates across the detector
cw_iogood iogood gnd 5f   $ estimate
cw_iookb iookb gnd 3f  $ estimate
cw_io_ok io_ok gnd 20f   $ estimate, io_ok route into the sequencer
cw_wakel wakel gnd 5f    $ estimate
cw_wakelb wakelb gnd 20f   $ estimate, to the pin bias switch, clamp, filter and detector
cw_vcas vcas gnd 15f   $ estimate, both drain switches to the pin device
cw_pgate pgate gnd 10f   $ estimate
cw_pstack pstack gnd 10f   $ estimate
cw_iref iref gnd 30f   $ estimate, pin pad to the pin device
.ends ug_ireg
