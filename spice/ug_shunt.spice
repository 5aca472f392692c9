* ug_shunt inverted npn13G2 shunt with its base driver and choke

.subckt ug_shunt e b byp onb vbase gnd
* SHUNT DEVICE
* Collector and substrate grounded, emitter on the line. Nx=10 gives the lowest on-resistance the cell offers.
xhbt gnd b e gnd npn13G2 Nx=10

* BASE DRIVER
* The switch drops 0.35 to 0.48 V at 0.4 mA over the corners, which the headroom budget carries.
xsw drv onb vbase vbase sg13_hv_pmos w=30u l=0.45u as=10.2p ad=10.2p ps=60.68u pd=60.68u   $ n-well on vbase, no body effect
xpull drv onb gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ only holds the off base low

* CHOKE
* 30 ohm at 27 C keeps the drop under 30 mV at 0.5 mA after rsil's rise at 125 C and wcs sheet
xdamp drv byp gnd rsil w=2u l=7.2u
xbyp byp gnd gnd cap_rfcmim w=8u l=8u   $ series resonance near 140 GHz
.ends ug_shunt
