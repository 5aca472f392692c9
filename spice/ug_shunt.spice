* ug_shunt inverted npn13G2 shunt with base drive

.include ug_ls.spice

.subckt ug_shunt e b byp iso pd vbase vdd vddio gnd
* SHUNT DEVICE
* Collector and substrate grounded, emitter on the line. Nx=10 gives the lowest on-resistance the cell offers.
xhbt gnd b e gnd npn13G2 Nx=10

* LEVEL SHIFTER
xls iso pd on onb vdd vddio gnd ug_ls

* BASE DRIVER
xsw drv onb vbase vbase sg13_hv_pmos w=30u l=0.45u as=10.2p ad=10.2p ps=60.68u pd=60.68u   $ under 0.1 V at 0.5 mA, 3.0 V and -40 C
xpull drv onb gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ only holds the off base low

* CHOKE
* 30 ohm at 27 C keeps the drop under 30 mV at 0.5 mA after rsil's rise at 125 C and wcs sheet
xdamp drv byp gnd rsil w=2u l=7.2u
xbyp byp gnd gnd cap_rfcmim w=8u l=8u   $ series resonance near 140 GHz

* WIRE LOADS
cwire_drv drv gnd 8f    $ estimate, driver to damping resistor
cwire_onb onb gnd 5f    $ estimate, shifter output to both driver gates
cwire_on on gnd 2f      $ estimate
.ends ug_shunt
