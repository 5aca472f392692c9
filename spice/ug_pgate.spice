* ug_pgate switched core supply and power-on reset of the sequencer

.subckt ug_pgate vdd pd vdd_seq seq_rst_n gnd

* HEADER
* Thick oxide for its off-leakage in power-down (15 nA at ff and 125 C). A 1.08 V
* gate leaves it barely above threshold at ss and -40 C, so it is 200 um wide to
* hold the sequencer's drop near 10 mV there.
xhead vdd_seq pd vdd vdd sg13_hv_pmos w=200u l=0.45u as=68p ad=68p ps=400.68u pd=400.68u

* DISCHARGE IN POWER-DOWN
* Takes the header's off-leakage in power-down, so vdd_seq sits at zero and the
* reset restarts from there after any pd pulse.
xdis vdd_seq pd gnd gnd sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ under 0.1 V within 110 ns at every corner; 47 nA off at ff and 125 C

* DECOUPLING
xcdec vdd_seq gnd cap_cmim w=100u l=100u   $ about 15 pF, carries the clock-edge charge of the registers

* LEVEL SENSE
* xdet trips once its share of vdd_seq passes its threshold. It is thick oxide
* because a thin-oxide NMOS won against the load at low vdd_seq and released
* the reset early. The load is a resistor so that it pulls trip up at any
* vdd_seq. A PMOS load let a fast dip leave trip under ground, and the level
* then read as good on the way back up. Once released, xhys shorts xra, so a
* falling vdd_seq asserts the reset again about 10% lower.
* The load is only about 90 kohm, with a 5 um detector. With 0.4 Mohm and
* 1 um, xctrip held trip near ground for tens of ns after a fast fall, and
* dips with 5 ns edges and 15 ns bottoms gave no reset at slow.
xra vdd_seq mid gnd rhigh w=0.5u l=30u    $ about 0.9 Mohm in all, 1.3 uA at 1.2 V
xrb mid tap gnd rhigh w=0.5u l=3u
xrbot tap gnd gnd rhigh w=0.5u l=270u     $ tap at 0.89 of vdd_seq held, 0.98 released
xctap tap gnd cap_cmim w=4u l=4u          $ about 24 fF, keeps clock-edge dips off the detector
xdet trip tap gnd gnd sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xload vdd_seq trip gnd rhigh w=0.5u l=27u   $ about 90 kohm, 8 to 24 uA once released
xctrip trip vdd_seq cap_cmim w=4u l=4u    $ holds trip at vdd_seq on a fast ramp
xhys mid okb vdd_seq vdd_seq sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xokp ok trip vdd_seq vdd_seq sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xokn ok trip gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LEVEL LOST
* xhys is driven from okb, which switches at half of vdd_seq in both
* directions. Driven from trip, it let go before the inverter had switched,
* and the hysteresis at fast shrank to 37 mV.
xokbp okb ok vdd_seq vdd_seq sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xokbn okb ok gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CLEAR STRETCH
* okb empties held at once, and xtimer refills it only once the level is back,
* so clear outlasts every trip and the delay restarts from zero. The reset
* follows clear and not okb, so a trip too short to set clear gives no reset
* at all instead of a runt.
xsetn held okb gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtimer vdd_seq held gnd rhigh w=0.5u l=67u   $ about 0.2 Mohm
xcheld held gnd cap_cmim w=4u l=4u           $ about 24 fF, clear outlasts okb by 3.5 to 11 ns
xclp clear held vdd_seq vdd_seq sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcln clear held gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RESET DELAY
* The RC has a driver of its own. On ok it slowed the detector's switching, and
* the bench's 1 ms ramp stopped there with "timestep too small".
xrunp run clear vdd_seq vdd_seq sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrunn run clear gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdel run rc gnd rppd w=0.5u l=38u b=1   $ about 40 kohm with its bend, rppd for its small temperature drift
xcdel rc gnd cap_cmim w=36u l=36u        $ about 2 pF, 45 to 107 ns from pd to the release
xclr rc clear gnd gnd sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ rc under 1 mV by the end of the shortest clear
xclrpd rc pd gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RESET OUTPUT
* Long first stage to keep crossbar current low on the slow RC ramp
xi1p rcb rc vdd_seq vdd_seq sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi1n rcb rc gnd gnd sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NOR of the delay and clear, so a dip asserts the reset at once
xo1p nor rcb vdd_seq vdd_seq sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xo2p seq_rst_n clear nor vdd_seq sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xo1n seq_rst_n rcb gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo2n seq_rst_n clear gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
cw_mid mid gnd 2f            $ estimate
cw_tap tap gnd 2f            $ estimate
cw_trip trip gnd 3f          $ estimate, trip to the first inverter
cw_ok ok gnd 2f              $ estimate
cw_okb okb gnd 3f            $ estimate, okb to two gates
cw_held held gnd 2f          $ estimate
cw_clear clear gnd 5f        $ estimate, clear to five gates
cw_run run gnd 2f            $ estimate
cw_rc rc gnd 5f              $ estimate, delay node
cw_rcb rcb gnd 3f            $ estimate, between stages
cw_nor nor gnd 1f            $ estimate
cw_rst seq_rst_n gnd 20f     $ estimate, reset route into the sequencer
cw_seq vdd_seq gnd 100f      $ estimate, switched rail across the sequencer
.ends ug_pgate
