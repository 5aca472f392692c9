Ullgate supply ramps of the whole macro in both orders, also from the TX state
.include ../spice/ug_top.spice

* SUPPLIES
* Order A: vddio up, core up, TX, core lost. Order B: core up, vddio up, TX,
* vddio lost, pd asserted, vddio back. Ramps take 2 us.
vio vio_src 0 pwl(0 0 1u 0 3u {vdd} 21u {vdd} 23u 0 29u 0 31u {vdd} 38u {vdd} 40u 0 42u 0 44u {vdd})
rio vio_src vddio 1
vcore core_src 0 pwl(0 0 6u 0 8u {vcore} 15u {vcore} 17u 0 25u 0 27u {vcore})
rcore core_src vdd 1

* REFERENCE SINK
vbias bias_sup 0 {vdd}   $ bench supply of the reference
ibias bias_sup nbias 20u
xmb nbias nbias 0 0 sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ long channel, flat at any iref voltage
xmr iref nbias 0 0 sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PIN LOAD
.include iref_pin.spice

* RF PORTS
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

* PD FROM THE CHIP'S CORE LOGIC
* Its driver sits on the core rail, so pd falls with the core supply.
vpd pd_src 0 pwl(0 {vcore} 11u {vcore} 11.001u 0 24u 0 24.001u {vcore} 34u {vcore} 34.001u 0 41u 0 41.001u {vcore})
xbpd pd pd_src vdd 0 sg13g2_buf_2

* SEQUENCER OUTPUTS ON VDD_SEQ
* Bench sources stand in for ug_seq, which raises en and iso_rx on one clock
* edge. Its buffers lose their supply with vdd_seq.
ven on_c 0 pwl(0 0 11.5u 0 11.501u {vcore} 24u {vcore} 24.001u 0 34.5u 0 34.501u {vcore} 41u {vcore} 41.001u 0)
xben en on_c vdd_seq 0 sg13g2_buf_2
xbtx iso_tx 0 vdd_seq 0 sg13g2_buf_2
xbrx iso_rx on_c vdd_seq 0 sg13g2_buf_2

xtop ant tx rx vddio vdd 0 iref pd en iso_tx iso_rx vdd_seq seq_rst_n io_ok ug_top

.control
save v(vddio) v(vdd) @r.xtop.xsw.xtl5a.r1[i] @r.xtop.xsw.xtl5b.r1[i] @r.xtop.xsw.xtl5c.r1[i] @r.xtop.xsw.xtl5d.r1[i]
tran 2n 47u 0 10n

* BASE CURRENTS
* Taken in the first section of each TL5 ladder, next to the base
let ib1 = -@r.xtop.xsw.xtl5a.r1[i]
let ib2 = -@r.xtop.xsw.xtl5b.r1[i]
let ib3 = -@r.xtop.xsw.xtl5c.r1[i]
let ib4 = -@r.xtop.xsw.xtl5d.r1[i]
let tx_high = (abs(ib1) + abs(ib2) + abs(ib1 - ib2)) / 2
let rx_high = (abs(ib3) + abs(ib4) + abs(ib3 - ib4)) / 2
let any_high = (tx_high + rx_high + abs(tx_high - rx_high)) / 2
let rx_pair = (ib3 + ib4 - abs(ib3 - ib4)) / 2

* OFF STATES
* vddio up with the core down, both up in pd (order A), core lost from TX,
* both up in pd (order B), vddio back in pd after it was lost from TX
let off_at = vector(5)
let off_at[0] = 5u
let off_at[1] = 10u
let off_at[2] = 20u
let off_at[3] = 33u
let off_at[4] = 47u - 10n
let off_base_ua = 0
let k = 0
while k < 5
  let at_time = off_at[k]
  meas tran high find any_high at=$&at_time
  let high_ua = high * 1e6
  echo "off_$&k base current at its end: $&high_ua uA"
  if high_ua > off_base_ua
    let off_base_ua = high_ua
  end
  let k = k + 1
end

* TX ENTRIES
meas tran entry_a max any_high from=11.5u to=14.5u
meas tran entry_b max any_high from=34.5u to=37.5u
let entry_a_ma = entry_a * 1e3
let entry_b_ma = entry_b * 1e3
echo "entry_peak_ma_a = $&entry_a_ma"
echo "entry_peak_ma_b = $&entry_b_ma"

* TX STATES
* The RX pair must carry its current before each supply is lost, else the
* ramps from the active state prove nothing.
meas tran iso_a find rx_pair at=14.5u
meas tran iso_b find rx_pair at=37.5u
let active_iso_ma = 1e3 * (iso_a + iso_b - abs(iso_a - iso_b)) / 2
meas tran pass_a find tx_high at=14.5u
meas tran pass_b find tx_high at=37.5u
let pass_ua = 1e6 * (pass_a + pass_b + abs(pass_a - pass_b)) / 2

echo "off_base_ua = $&off_base_ua"
echo "active_iso_ma = $&active_iso_ma"
echo "active_pass_ua = $&pass_ua"
.endc
.end
