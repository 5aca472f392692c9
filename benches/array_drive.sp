Ullgate array base drive from power-down, then element 0 disabled and enabled again
.include ../spice/ug_array4.spice

* SUPPLIES
vio vio_src 0 pwl(0 0 20n {vdd})
rio vio_src vddio 1
vcore core_src 0 pwl(0 0 20n {vcore})
rcore core_src vdd 1

* REFERENCE CURRENT
.param iref_ua = 20   $ a corner may set it
ibias vddio nref {iref_ua*1u}
xmref nref nref 0 0 sg13_hv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsink iref nref 0 0 sg13_hv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PIN LOAD
.include iref_pin.spice

* CONTROLS
* pd falls at 40 ns, and en, the four element enables and every iso_rx rise together at 100 ns
* for the TX state. Element 0 is disabled at 1 us and enabled again at 2 us, with its iso bits
* left as they were, so that only the regulator keeps its pairs off.
vlow low_src 0 0
vpd pd_src 0 pwl(0 0 20n {vcore} 40n {vcore} 41n 0)
ven en_src 0 pwl(0 0 100n 0 101n {vcore})
velem0 elem0_src 0 pwl(0 0 100n 0 101n {vcore} 1u {vcore} 1.001u 0 2u 0 2.001u {vcore})
xbpd pd pd_src vdd 0 sg13g2_buf_2
xben en en_src vdd_seq 0 sg13g2_buf_2
xbelem0 elem0 elem0_src vdd_seq 0 sg13g2_buf_2
xbelem1 elem1 en_src vdd_seq 0 sg13g2_buf_2
xbelem2 elem2 en_src vdd_seq 0 sg13g2_buf_2
xbelem3 elem3 en_src vdd_seq 0 sg13g2_buf_2
xbtx0 iso_tx0 low_src vdd_seq 0 sg13g2_buf_2
xbtx1 iso_tx1 low_src vdd_seq 0 sg13g2_buf_2
xbtx2 iso_tx2 low_src vdd_seq 0 sg13g2_buf_2
xbtx3 iso_tx3 low_src vdd_seq 0 sg13g2_buf_2
xbrx0 iso_rx0 en_src vdd_seq 0 sg13g2_buf_2
xbrx1 iso_rx1 en_src vdd_seq 0 sg13g2_buf_2
xbrx2 iso_rx2 en_src vdd_seq 0 sg13g2_buf_2
xbrx3 iso_rx3 en_src vdd_seq 0 sg13g2_buf_2

* ARRAY
xtop ant0 tx0 rx0 ant1 tx1 rx1 ant2 tx2 rx2 ant3 tx3 rx3 vddio vdd 0 iref pd en
+ iso_tx0 iso_rx0 iso_tx1 iso_rx1 iso_tx2 iso_rx2 iso_tx3 iso_rx3 elem0 elem1 elem2 elem3
+ vdd_seq seq_rst_n io_ok ug_array4
rant0 ant0 0 50
rtx0 tx0 0 50
rrx0 rx0 0 50
rant1 ant1 0 50
rtx1 tx1 0 50
rrx1 rx1 0 50
rant2 ant2 0 50
rtx2 tx2 0 50
rrx2 rx2 0 50
rant3 ant3 0 50
rtx3 tx3 0 50
rrx3 rx3 0 50

* BASE CURRENTS
* Taken from the first section resistor of each base stub, which is ideal. The on-pair of the
* TX state is q3 and q4 (stubs c and d).
.save v(en) v(elem0) v(vio_src) v(core_src) i(vio) i(vcore)
.save @r.xtop.xsw0.xtl5a.r1[i] @r.xtop.xsw0.xtl5b.r1[i] @r.xtop.xsw0.xtl5c.r1[i] @r.xtop.xsw0.xtl5d.r1[i]
.save @r.xtop.xsw1.xtl5c.r1[i] @r.xtop.xsw1.xtl5d.r1[i]
.save @r.xtop.xsw2.xtl5c.r1[i] @r.xtop.xsw2.xtl5d.r1[i]
.save @r.xtop.xsw3.xtl5c.r1[i] @r.xtop.xsw3.xtl5d.r1[i]

.control
tran 1n 3u
* The last edge in each window, because at slow the buffers on vdd_seq glitched past 0.5 V
* as the header closed.
meas tran t_en when v(en)=0.5 rise=last from=60n to=990n
meas tran t_off when v(elem0)=0.5 fall=last from=900n to=1.99u
meas tran t_on when v(elem0)=0.5 rise=last from=1.9u to=2.99u

* WAKE-UP WITH EVERY ELEMENT ON
let base_max_ma = 0
let base_peak_ma = 0
let settle_ns = 0
foreach e 0 1 2 3
  set dev3 = "@r.xtop.xsw{$e}.xtl5c.r1[i]"
  set dev4 = "@r.xtop.xsw{$e}.xtl5d.r1[i]"
  let ib{$e}q3 = -$dev3
  let ib{$e}q4 = -$dev4
  let pair{$e} = ib{$e}q3 + ib{$e}q4
  foreach q 3 4
    meas tran on{$e}q{$q} avg ib{$e}q{$q} from=850n to=990n
    meas tran top{$e}q{$q} max ib{$e}q{$q} from=0 to=990n
    let value_ma = 1e3 * on{$e}q{$q}
    echo "ib_e{$e}_q{$q}_ma = $&value_ma"
    if value_ma gt base_max_ma
      let base_max_ma = value_ma
    end
    let value_ma = 1e3 * top{$e}q{$q}
    if value_ma gt base_peak_ma
      let base_peak_ma = value_ma
    end
  end
  meas tran final{$e} avg pair{$e} from=850n to=990n
  let error{$e} = abs(pair{$e} / final{$e} - 1)
  let t_settle{$e} = 1
  meas tran t_settle{$e} when error{$e}=0.03 cross=last from=100n to=990n
  let value_ns = 1e9 * (t_settle{$e} - t_en)
  if value_ns gt settle_ns
    let settle_ns = value_ns
  end
end
echo "base_max_ma = $&base_max_ma"
echo "base_peak_ma = $&base_peak_ma"
echo "settle_ns = $&settle_ns"

* POWER WITH EVERY ELEMENT ON
* Both rails, so the level shifters and buffers count with the regulator.
let supply_power = -v(vio_src) * i(vio) - v(core_src) * i(vcore)
meas tran power_w avg supply_power from=850n to=990n
let active_mw = 1e3 * power_w
echo "active_mw = $&active_mw"

* ELEMENT 0 DISABLED AND ENABLED AGAIN
* Each on-device of elements 1 to 3 against its own settled value before the edge. A device
* that never leaves the 3% band settles at once.
let static_pct = 0
let peak_pct = 0
let toggle_settle_ns = 0
foreach e 1 2 3
  foreach q 3 4
    meas tran off{$e}q{$q} avg ib{$e}q{$q} from=1.85u to=1.99u
    meas tran back{$e}q{$q} avg ib{$e}q{$q} from=2.85u to=2.99u
    let before = on{$e}q{$q}
    let during = off{$e}q{$q}
    let after = back{$e}q{$q}
    let change = 100 * abs(during / before - 1)
    let change_back = 100 * abs(after / during - 1)
    if change_back gt change
      let change = change_back
    end
    if change gt static_pct
      let static_pct = change
    end
    let move_off = abs(ib{$e}q{$q} / before - 1)
    let move_on = abs(ib{$e}q{$q} / during - 1)
    meas tran peak_off max move_off from=$&t_off to=1.99u
    meas tran peak_on max move_on from=$&t_on to=2.99u
    let change = 100 * peak_off
    if peak_on gt peak_off
      let change = 100 * peak_on
    end
    if change gt peak_pct
      let peak_pct = change
    end
    let band_off = abs(ib{$e}q{$q} / during - 1)
    let band_on = abs(ib{$e}q{$q} / after - 1)
    meas tran out_off max band_off from=$&t_off to=1.99u
    meas tran out_on max band_on from=$&t_on to=2.99u
    if out_off gt 0.03
      let t_last = 1
      meas tran t_last when band_off=0.03 cross=last from=$&t_off to=1.99u
      let value_ns = 1e9 * (t_last - t_off)
      if value_ns gt toggle_settle_ns
        let toggle_settle_ns = value_ns
      end
    end
    if out_on gt 0.03
      let t_last = 1
      meas tran t_last when band_on=0.03 cross=last from=$&t_on to=2.99u
      let value_ns = 1e9 * (t_last - t_on)
      if value_ns gt toggle_settle_ns
        let toggle_settle_ns = value_ns
      end
    end
  end
end
echo "other_static_pct = $&static_pct"
echo "other_peak_pct = $&peak_pct"
echo "other_settle_ns = $&toggle_settle_ns"

* DISABLED ELEMENT
* All four devices of element 0, whose iso_rx stays high.
let off_ua = 0
foreach q a b c d
  set dev = "@r.xtop.xsw0.xtl5{$q}.r1[i]"
  let ib_off = abs($dev)
  meas tran idle max ib_off from=1.85u to=1.99u
  let value_ua = 1e6 * idle
  if value_ua gt off_ua
    let off_ua = value_ua
  end
end
echo "disabled_base_ua = $&off_ua"

* ELEMENT 0 AFTER ITS RETURN
meas tran return_q3 max ib0q3 from=$&t_on to=2.99u
meas tran return_q4 max ib0q4 from=$&t_on to=2.99u
let return_peak_ma = 1e3 * return_q3
if return_q4 gt return_q3
  let return_peak_ma = 1e3 * return_q4
end
let band_return = abs(pair0 / final0 - 1)
let t_return = 1
meas tran t_return when band_return=0.03 cross=last from=$&t_on to=2.99u
let return_settle_ns = 1e9 * (t_return - t_on)
echo "return_peak_ma = $&return_peak_ma"
echo "return_settle_ns = $&return_settle_ns"
.endc
.end
