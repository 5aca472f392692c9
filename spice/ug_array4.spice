* ug_array4 four-element phased-array front end on one base-current regulator

.include ug_switch.spice
.include ug_ireg4.spice
.include ug_pgate.spice

.subckt ug_array4 ant0 tx0 rx0 ant1 tx1 rx1 ant2 tx2 rx2 ant3 tx3 rx3 vddio vdd gnd iref pd en
+ iso_tx0 iso_rx0 iso_tx1 iso_rx1 iso_tx2 iso_rx2 iso_tx3 iso_rx3 elem0 elem1 elem2 elem3
+ vdd_seq seq_rst_n io_ok

* ELEMENTS
xsw0 ant0 tx0 rx0 vbase0 iso_tx0 iso_rx0 pd vdd vddio gnd ug_switch
xsw1 ant1 tx1 rx1 vbase1 iso_tx1 iso_rx1 pd vdd vddio gnd ug_switch
xsw2 ant2 tx2 rx2 vbase2 iso_tx2 iso_rx2 pd vdd vddio gnd ug_switch
xsw3 ant3 tx3 rx3 vbase3 iso_tx3 iso_rx3 pd vdd vddio gnd ug_switch

* SHARED REGULATOR AND SEQUENCER SUPPLY
xreg vbase0 vbase1 vbase2 vbase3 elem0 elem1 elem2 elem3 en pd iref vdd vddio gnd io_ok vdd_seq ug_ireg4
xpg vdd pd vdd_seq seq_rst_n gnd ug_pgate

* ROUTES
* Each element keeps the single macro's routes, and the shared nets run the length of the array.
cwire_vbase0 vbase0 gnd 60f   $ estimate, as in ug_top
cwire_vbase1 vbase1 gnd 60f
cwire_vbase2 vbase2 gnd 60f
cwire_vbase3 vbase3 gnd 60f
cwire_pd pd gnd 120f          $ estimate, pd route to the sixteen shifters and the regulator
cwire_en en gnd 20f           $ estimate, en route into the regulator
cwire_iso_tx0 iso_tx0 gnd 40f   $ estimate, route to the shifters of one element's TX shunts
cwire_iso_rx0 iso_rx0 gnd 40f
cwire_iso_tx1 iso_tx1 gnd 40f
cwire_iso_rx1 iso_rx1 gnd 40f
cwire_iso_tx2 iso_tx2 gnd 40f
cwire_iso_rx2 iso_rx2 gnd 40f
cwire_iso_tx3 iso_tx3 gnd 40f
cwire_iso_rx3 iso_rx3 gnd 40f
.ends ug_array4
