# ug_ireg4, the shared base-current regulator of the array

ug_ireg4 feeds the four elements of the array from one reference and one error amplifier. It instantiates ug_ireg as the master, whose loop holds its own pass device at Iref x Rref / Rs (0.8 mA) into a replica of one on-pair. The master's pass gate leaves ug_ireg on its last port (gate) and drives four element legs. Each leg has a pass device, a 625 ohm sense resistor and a drain voltage equal to the master's, so each leg copies the master's 0.8 mA by matching. The sum of the legs is never sensed, so the current of one element does not depend on how many others are on. ug_ireg also carries the rail-good detector of the single macro, so io_ok and the restart path are the same as in ug_top.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| vbase0 to vbase3 | out | vddio | base supply of element N, to the vbase pin of its ug_switch |
| elem0 to elem3 | in | core (vdd_seq) | element enables from the sequencer's registers, high to bias element N |
| en, pd, iref, io_ok | | | as on ug_ireg |
| vdd, vddio, gnd, vdd_seq | supply | | as on ug_ireg |

## Design

- Master leg. ug_ireg is used unchanged apart from the new gate port, which leaves the pass gate through its own 10 ohm strap, so the loop probe of the single macro's benches still sits between vg and vgp. The master drives two ug_shunt cells (emitter grounded, switch on) through a copy of the leg switch, so its pass device sees the drain voltage of an element leg at every corner and temperature.
- Element legs. The pass device (200/0.5 um) and sense resistor are the same instances as the master's. Whole-width devices are used because the kit draws mismatch for each instance. The pass gate of each leg sees the shared gate through about 200 kohm, which keeps the four gates out of the loop. Wired straight to the shared gate they cost 17 degrees of phase margin.
- Element enable. elemN is shifted by ug_ls, as en is in ug_ireg. A disabled leg keeps its 0.8 mA and steers it from vbaseN into a 1.6 kohm dump resistor. vbaseN is pulled low, so both pairs of the element are off whatever its iso bits say. The steering switches are NMOS devices whose drivers pull up hard and down weakly, so the new path closes before the old one opens.
- Reservoir. Every leg has its own 11.6 pF on vbaseN (10 pF at the low cap corner).
- Power. The master and the four legs draw 5 x 0.8 mA from vddio whether or not an element is enabled, since a disabled leg only changes where its current goes.

## Benches

They are benches of array/ug_array4.toml and simulate ug_array4 whole, so every vbaseN drives its own ug_switch and vdd_seq comes through ug_pgate, with the controls on sg13g2_buf_2 buffers.

| bench | run | figures |
|---|---|---|
| array_drive | wake from power-down into TX with all four elements on, element 0 disabled at 1 us and enabled at 2 us with its iso bits unchanged | ib_eN_qM_ma, base_max_ma, base_peak_ma, settle_ns, active_mw, other_static_pct, other_peak_pct, other_settle_ns, disabled_base_ua, return_peak_ma, return_settle_ns |
| array_ripple | 50 mVpp 1 MHz square of 1 ns edges on vddio, all elements on | pair_pp_pct_eN, pair_pp_pct, pass_sat_mv_master, pass_sat_mv_eN, pass_sat_mv |
| array_loop | loop gain by double injection across the master's strap, all elements on | pm_deg, ugf_mhz |

other_static_pct is the larger settled change of any on-device of elements 1 to 3 across the disable and the enable of element 0, other_peak_pct the largest excursion from the value before each edge, and other_settle_ns the time from the edge until every such device stays within 3% of its new value (0 when it never leaves the band).

## Results

The figures below come from the block's first `signoff sim` runs, whose decks then instantiated ug_ireg4, ug_pgate and four ug_switch directly, with the extracted ug_shunt and the schematics of every other block, without mismatch. The CI run's figures of the same rows, with ug_array4 whole, are in doc/datasheet_array4.md. array_drive and array_loop ran on commit ff33726 and array_ripple on commit 7b783db. All four elements read the same figures without mismatch, so the table gives one value for each.

| figure | typical | slow | fast | limit |
|---|---|---|---|---|
| base_max_ma | 0.3948 | 0.3971 | 0.3933 | at most 0.5 |
| base_peak_ma, wake-up | 0.3948 | 0.3971 | 0.3933 | at most 0.5 |
| settle_ns, from en | 272.3 | 347.5 | 208.0 | at most 500 |
| other_static_pct | 0.0005 | 0.0058 | 0.0001 | at most 1 |
| other_peak_pct | 0.53 | 1.70 | 0.31 | at most 5 |
| other_settle_ns | 0 | 0 | 0 | at most 500 |
| disabled_base_ua | 0.0015 | 0.0013 | 0.0015 | |
| return_peak_ma | 0.3948 | 0.3970 | 0.3933 | at most 0.5 |
| return_settle_ns, from elem0 | 58.5 | 49.0 | 49.7 | |
| active_mw, both rails | 13.89 | 12.46 | 15.59 | 15 at typical |
| pair_pp_pct | 3.46 | 3.67 | 3.22 | at most 5 |
| pass_sat_mv, lowest of master and legs | 1210.5 | 804.8 | 1594.9 | at least 100 at slow |
| pm_deg | 64.5 | 66.7 | 62.7 | at least 50 |
| ugf_mhz | 13.8 | 10.6 | 16.7 | |

The wake-up is slower than the single macro's (205 and 243 ns at typical and slow, wake bench, same commit), because each leg's gate follows the master's through its 200 kohm filter. The ripple is also higher than with the leg gates wired straight to the shared gate (3.0% at typical), and it is the price of the phase margin. active_mw includes the bench's own 20 uA mirror reference, and at fast (3.6 V) it is over 15 mW. The array's power-down current is read by array_pd (doc/datasheet_array4.md).

Over 30 mismatch samples at typical (`--samples 30 --seed 1`, array_drive, commit 7b783db, extracted ug_shunt), the 240 on-device base currents have a mean of 0.3947 mA and a sigma of 0.0037 mA, from 0.3847 to 0.4036 mA. The worst device is 0.4036 mA, against the 0.5 mA limit. An element's pair current has a sigma of 0.61% of its mean, and the spread from the highest to the lowest element in one sample is 0.78% on average and 1.14% at worst. The toggle of element 0 moved the others by at most 0.0006% settled and 1.15% peak in any sample, and the slowest wake-up settled in 276.2 ns.

## Open items

- vbaseN is pulled low only while elemN is low or pd is high. While en is low, or the rail-good detector holds the regulator off, the legs carry no current because the shared gate is at vddio, but vbaseN is not clamped. ug_ireg's internal enable is not a port, so the legs cannot follow it yet.
- The array's rail-dip bench (array_raildip) judges the peak base current. The late-rail and rail-good benches have not been made for the array, whose detector is ug_ireg's.
- Matching rests on a common-centroid layout of the master's and the legs' pass devices and sense resistors, which is not drawn.
