* Operating-point guide for the small-signal benches
* ngspice finds no operating point of the enabled macro with ug_ireg's rail-good detector
* live. The detector's high-gain chain and the regulator that it gates keep Newton's steps
* from settling, and gmin and source stepping fail in turn. This source holds the detector's
* delay node at the rail through 1 ohm at DC and through 1e15 ohm in the .ac and .sp
* analyses, so that it does nothing there. Each deck that includes it checks after its
* operating point that the detector's own output stands good, above 0.9 of vddio.
vguide op_guide 0 {vdd}
rguide op_guide xtop.xreg.dly 1 ac=1e15
