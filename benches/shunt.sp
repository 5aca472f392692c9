Ullgate shunt cell, damping drop at the largest base current
.include ../spice/ug_tline.spice
.include ../spice/ug_shunt.spice

* SUPPLY
vio vio_src 0 {vdd}
rio vio_src vddio 1

* BASE CURRENT
* The regulator is a current source, so 0.5 mA is forced into vbase once the switch is on.
* It ramps in after the switch edge, because an off switch leaves vbase nowhere to go.
ibase vddio vbase pwl(0 0 20n 0 30n 0.5m)
cres vbase 0 10p   $ reservoir of ug_ireg

* SWITCH CONTROL
* 1 kohm stands in for the level shifter's output.
vctl ctl 0 pwl(0 {vdd} 5n {vdd} 6n 0)
rctl ctl onb 1k

* CELL WITH ITS OWN STUBS
xdut e b byp onb vbase 0 ug_shunt
xtl5 b byp 0 ug_tline z0=100 deg=90
xtl3 e 0 0 ug_tline z0=120 deg=40

.save v(xdut.drv) v(byp) @r.xtl5.r1[i]

.control
tran 1n 200n
let damp = v(xdut.drv) - v(byp)
let ib = -@r.xtl5.r1[i]
meas tran drop avg damp from=150n to=200n
meas tran ib_avg avg ib from=150n to=200n
let damp_max_mv = 1e3 * drop
let base_ma = 1e3 * ib_avg
echo "damp_max_mv = $&damp_max_mv"
echo "base_ma = $&base_ma"
.endc
.end
