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
* GATE LOADS OF ONE SHUNT DRIVER
xload1 vddio out vddio vddio sg13_hv_pmos w=30u l=0.45u as=10.2p ad=10.2p ps=60.7u pd=60.7u
xload2 vddio outb vddio vddio sg13_hv_pmos w=30u l=0.45u as=10.2p ad=10.2p ps=60.7u pd=60.7u

.tran 2n 5u
.meas tran ls_on_v find v(out) at=1.4u
.meas tran ls_off_v find v(out) at=1.9u
.meas tran ls_lost_core_v find par('abs(v(out))') at=4.9u
.meas tran ls_on_ua avg par('-i(vio)') from=2.5u to=2.9u
.meas tran ls_lost_core_ua avg par('-i(vio)') from=4.5u to=4.9u
.end
