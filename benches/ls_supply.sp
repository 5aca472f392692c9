ug_ls losing its core supply in the on state
.include ../spice/ug_ls.spice

* SUPPLIES
vio vio_src 0 {vdd}
rio vio_src vddio 1
vcore core_src 0 pwl(0 {vcore} 3u {vcore} 3.2u 0)
rcore core_src vdd 1

* CONTROLS THROUGH KIT BUFFERS
vin in_src 0 pwl(0 0 0.5u 0 0.501u {vcore} 1.5u {vcore} 1.501u 0 2u 0 2.001u {vcore})
xbin in in_src vdd 0 sg13g2_buf_2
xbpd pd 0 vdd 0 sg13g2_buf_2

xls in pd out outb vdd vddio 0 ug_ls

* LOADS AS IN UG_TOP
* outb drives the shunt cell's switch and pull-down, out only its wire
vbase vbase 0 1.6
xsw drv outb vbase vbase sg13_hv_pmos w=30u l=0.45u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xpull drv outb 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
rdrv drv 0 4k   $ base of an on shunt, about 0.4 mA at 1.6 V
cw_outb outb 0 5f   $ estimate, route to both driver gates
cw_out out 0 2f     $ estimate

.tran 2n 5u
* The switch is off when outb is at vddio, so the core-loss figure is outb's distance from it
.meas tran ls_on_v find v(outb) at=1.4u
.meas tran ls_off_v find v(outb) at=1.9u
.meas tran ls_lost_core_v find par('abs(v(vddio) - v(outb))') at=4.9u
.meas tran ls_lost_core_drv_v find v(drv) at=4.9u
.meas tran ls_on_ua avg par('-1e6 * i(vio)') from=2.5u to=2.9u
.meas tran ls_lost_core_ua avg par('-1e6 * i(vio)') from=4.5u to=4.9u
.end
