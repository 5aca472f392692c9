Ullgate sequencer supply and its power-on reset over core ramps, brown-out dips and power-down
.include ../spice/ug_pgate.spice

* CORE SUPPLY
* A ramp from zero, then a dip to 0.3 V and back where dip_on is set. The
* chip's drivers of pd and the clock sit on their own copies of the core rail,
* so that i(vcore) is the current of ug_pgate alone.
.param t_ramp=10n dip_on=0 t_edge=50n t_bottom=1u t_pd=1 t_pd_len=2u ff_on=0
.param t_up={20n + t_ramp}
.param t_dip={t_up + 500n}
.param vlow={vcore - dip_on*(vcore - 0.3)}
vcore core_base 0 pwl(0 0 20n 0 {t_up} {vcore} {t_dip} {vcore} {t_dip + t_edge} {vlow}
+ {t_dip + t_edge + t_bottom} {vlow} {t_dip + 2*t_edge + t_bottom} {vcore})
rcore core_src vdd 1
vdrive drive_base 0 pwl(0 0 20n 0 {t_up} {vcore} {t_dip} {vcore} {t_dip + t_edge} {vlow}
+ {t_dip + t_edge + t_bottom} {vlow} {t_dip + 2*t_edge + t_bottom} {vcore})
rdrive drive_src vdrive 1

* SHORT DIPS
* Where train_on is set, six dips to 0.3 V with 5 ns edges and bottoms of 5,
* 10, 15, 20, 30 and 50 ns, t_space apart, are added to both rails in series.
.param train_on=0 t_train=1 t_space=300n
.param train_drop={train_on*(vcore - 0.3)}
.param s0={t_train} s1={t_train + t_space} s2={t_train + 2*t_space}
.param s3={t_train + 3*t_space} s4={t_train + 4*t_space} s5={t_train + 5*t_space}
vtrain core_src core_base pwl(0 0
+ {s0} 0 {s0 + 5n} {-train_drop} {s0 + 10n} {-train_drop} {s0 + 15n} 0
+ {s1} 0 {s1 + 5n} {-train_drop} {s1 + 15n} {-train_drop} {s1 + 20n} 0
+ {s2} 0 {s2 + 5n} {-train_drop} {s2 + 20n} {-train_drop} {s2 + 25n} 0
+ {s3} 0 {s3 + 5n} {-train_drop} {s3 + 25n} {-train_drop} {s3 + 30n} 0
+ {s4} 0 {s4 + 5n} {-train_drop} {s4 + 35n} {-train_drop} {s4 + 40n} 0
+ {s5} 0 {s5 + 5n} {-train_drop} {s5 + 55n} {-train_drop} {s5 + 60n} 0)
etrain drive_src drive_base core_src core_base 1

* PD FROM THE CHIP
vpd pd_src 0 pwl(0 0 {t_pd} 0 {t_pd + 1n} {vcore} {t_pd + t_pd_len} {vcore} {t_pd + t_pd_len + 1n} 0)
xbpd pd pd_src vdrive 0 sg13g2_buf_2
cw_pd pd 0 30f   $ estimate, pd route to the shifters

* SEQUENCER ON VDD_SEQ
* A kit rppd of about 15 kohm draws the mean current of twenty registers
* toggling at every clock edge, as in the route bench. seq_rst_n drives the
* input buffer of the routed sequencer.
xlseq vdd_seq 0 0 rppd w=1u l=56u
xbrst rst_in seq_rst_n vdd_seq 0 sg13g2_buf_1

* WORKING LEVEL OF THE REGISTERS
* A kit register with its reset held off toggles through an inverter at every
* edge of the 100 MHz clock, on a rail of its own that ramps from 0.3 V to
* the corner's core supply in 0.6 us, 13 to 17 mV a cycle. The clock comes from
* a driver on a steady core rail through a clock buffer on the ramped rail.
vffs ff_src 0 pwl(0 {ff_on*0.3} 20n {ff_on*0.3} 620n {ff_on*vcore})
rff ff_src vff 1
vchip chip_src 0 {vcore}
rchip chip_src vchip 1
vclk clk_src 0 pulse(0 {vcore} {5n + (1 - ff_on)} 200p 200p 4.8n 10n)   $ held off past the end of the runs without the register
xbclk clk clk_src vchip 0 sg13g2_buf_2
xbck ff_clk clk vff 0 sg13g2_buf_1
xff ff_q ff_clk ff_d vff vff 0 sg13g2_dfrbpq_1
xinv ff_d ff_q vff 0 sg13g2_inv_1

xpg vdd pd vdd_seq seq_rst_n 0 ug_pgate

.control
* RUNS
* 0: 0.5 us ramp with the register clocked. 1: 10 ns ramp, a dip with 50 ns
* edges, then pd high for 2 us and low again. 2: 10 us ramp. 3: 1 ms ramp and
* a dip with 100 us edges. 4: 10 ns ramp and the six short dips from 350 ns.
compose ramps values 0.5u 10n 10u 1m 10n
compose ff_runs values 1 0 0 0 0
compose dips values 0 1 0 1 0
compose edges values 50n 50n 50n 100u 50n
compose bottoms values 1u 1u 1u 50u 1u
compose pd_times values 1 2.2u 1 1 1
compose trains values 0 0 0 0 1
compose train_times values 1 1 1 1 350n
compose steps values 0.2n 1n 5n 1u 0.2n
compose stops values 0.65u 4.7u 10.6u 1.3m 2.15u
* The 1 ms run can stop with "timestep too small" where the detector switches.
* Which step limits do so is a matter of where the steps fall (0.2 us did at
* slow once ug_pgate stretched its clear), so they are held to 0.15 us, which
* runs through at every corner and crossing.
compose max_steps values 1n 2n 20n 0.15u 1n

* EVENTS
* Each window holds one rise of vdd_seq from below the registers' working
* level and must end with seq_rst_n released. A short dip (event_dips set)
* needs a reset only when vdd_seq fell under that level, but a reset that
* it asserts must still be held for a clock cycle.
compose event_runs values 0 1 1 1 2 3 3 4 4 4 4 4 4
compose event_starts values 0 0 530n 4.2u 0 0 1.00052m 350n 650n 950n 1.25u 1.55u 1.85u
compose event_ends values 0.649u 530n 2.2u 4.699u 10.599u 1.00052m 1.2999m 645n 945n 1.245u 1.545u 1.845u 2.149u
compose event_dips values 0 0 0 0 0 0 0 1 1 1 1 1 1
compose event_bottoms values 0 0 0 0 0 0 0 5 10 15 20 30 50
let events = 13

set run_index = 0
set missed_count = 0
set release_level = 10
set ff_level = 10
set assert_level = -10
while $run_index < 5
  let r = $run_index
  let value = ramps[r]
  alterparam t_ramp=$&value
  let value = ff_runs[r]
  alterparam ff_on=$&value
  let value = dips[r]
  alterparam dip_on=$&value
  let value = edges[r]
  alterparam t_edge=$&value
  let value = bottoms[r]
  alterparam t_bottom=$&value
  let value = pd_times[r]
  alterparam t_pd=$&value
  let value = trains[r]
  alterparam train_on=$&value
  let value = train_times[r]
  alterparam t_train=$&value
  let step_now = steps[r]
  let stop_now = stops[r]
  let max_now = max_steps[r]
  reset
  save v(vdd) v(vdd_seq) v(seq_rst_n) v(pd) i(vcore) v(vff) v(ff_q)
  tran $&step_now $&stop_now 0 $&max_now
  let r = $run_index

  * FLIP-FLOP WORKING LEVEL
  * Each cycle's output is read 9 ns after its clock edge. The register works
  * from the first edge after which every read is a full level that differs
  * from the one before.
  if r eq 0
    let cycles = 64
    let state = vector(cycles)
    let k = 0
    while k < cycles
      let at_time = 5n + 10n * k + 9n
      meas tran q_read find v(ff_q) at=$&at_time
      meas tran s_read find v(vff) at=$&at_time
      let state[k] = -1
      if q_read gt 0.8 * s_read
        let state[k] = 1
      end
      if q_read lt 0.2 * s_read
        let state[k] = 0
      end
      let k = k + 1
    end
    let first_good = -1
    let k = cycles - 1
    while k gt 0
      let kprev = k - 1
      if state[k] lt 0
        break
      end
      if state[kprev] lt 0
        break
      end
      if state[k] eq state[kprev]
        break
      end
      let first_good = k
      let k = k - 1
    end
    * A register that never toggled, or only over the last few cycles, keeps
    * 10 V, which fails every row that uses it.
    if first_good gt 0
      if first_good lt cycles - 10
        let edge_time = 5n + 10n * first_good
        meas tran ff_edge_v find v(vff) at=$&edge_time
        set ff_level = "$&ff_edge_v"
      end
    end
  end

  * RELEASES
  * A release is the last rise of seq_rst_n through half of vdd_seq in the
  * window, and it must still stand at the window's end. The reset counts as
  * held when seq_rst_n stayed under a fifth of vdd_seq for at least one
  * clock cycle while vdd_seq was above the registers' working level, between
  * the last rise of vdd_seq through that level and the release. A short dip
  * that stays above the level is judged from the window's start, and only
  * when seq_rst_n fell under half of vdd_seq.
  let ff_v = $ff_level
  let rel_x = v(seq_rst_n) - 0.5 * v(vdd_seq)
  let held_x = (v(seq_rst_n) lt 0.2 * v(vdd_seq)) * (v(vdd_seq) gt ff_v)
  let k = 0
  while k < events
    if event_runs[k] eq r
      let t_start = event_starts[k]
      let t_end = event_ends[k]
      let t_up = -1
      let t_rel = -1
      let held = 0
      meas tran t_up when v(vdd_seq)=$&ff_v rise=last from=$&t_start to=$&t_end
      meas tran t_rel when rel_x=0 rise=last from=$&t_start to=$&t_end
      meas tran end_x find rel_x at=$&t_end
      meas tran end_seq find v(vdd_seq) at=$&t_end
      meas tran low_seq min v(vdd_seq) from=$&t_start to=$&t_end
      meas tran low_rel min rel_x from=$&t_start to=$&t_end
      let under = low_seq lt ff_v
      let judged = 1
      let t_from = t_up
      if event_dips[k] gt 0
        let judged = under + (low_rel lt 0)
        if under eq 0
          let t_from = t_start
        end
      end
      if judged gt 0
        let released = (t_rel gt t_start) * (end_x gt 0.3 * end_seq)
        let v_rel = 0
        if released gt 0
          meas tran v_at_release find v(vdd_seq) at=$&t_rel
          let v_rel = v_at_release
          if t_from gt t_start - 1p
            if t_rel gt t_from
              meas tran held integ held_x from=$&t_from to=$&t_rel
            end
          end
        end
        let held_ns = held * 1e9
        echo "event $&k run $&r: released $&released at vdd_seq $&v_rel V, reset held $&held_ns ns above the working level"
        if v_rel lt $release_level
          set release_level = "$&v_rel"
        end
        if held_ns lt 10
          let count = $missed_count + 1
          set missed_count = "$&count"
        end
      end
      if event_dips[k] gt 0
        let bottom_ns = event_bottoms[k]
        let held_ns = held * 1e9
        echo "short dip with a $&bottom_ns ns bottom: lowest vdd_seq $&low_seq V, reset held $&held_ns ns above the working level"
        echo "short_dip_low_v = $&low_seq"
      end
    end
    let k = k + 1
  end

  * POWER-DOWN
  * Discharge from the pd edge to 0.1 V, the block's current over the last
  * microsecond of pd, and the release after pd falls
  if r eq 1
    meas tran vdd_pd find v(vdd) at=2.1u
    let half = 0.5 * vdd_pd
    let t_pd_rise = -1
    let t_empty = -1
    let t_pd_fall = -1
    let t_pd_rel = -1
    meas tran t_pd_rise when v(pd)=$&half rise=1 from=2.1u
    meas tran t_empty when v(vdd_seq)=0.1 fall=1 from=2.2u
    meas tran t_pd_fall when v(pd)=$&half fall=1 from=4.1u
    meas tran t_pd_rel when rel_x=0 rise=last from=4.2u to=4.7u
    meas tran core_pd avg i(vcore) from=3.2u to=4.2u
    meas tran seq_pd max v(vdd_seq) from=3.2u to=4.2u
    let discharge_ns = (t_empty - t_pd_rise) * 1e9
    if t_empty lt 0
      let discharge_ns = 1e4
    end
    let pd_release_ns = (t_pd_rel - t_pd_fall) * 1e9
    if t_pd_rel lt 0
      let pd_release_ns = 1e4
    end
    let pd_current_na = -core_pd * 1e9
    let seq_pd_mv = seq_pd * 1e3
    echo "discharge_ns = $&discharge_ns"
    echo "pd_current_na = $&pd_current_na"
    echo "pd_vdd_seq_mv = $&seq_pd_mv"
    echo "pd_release_ns = $&pd_release_ns"
    meas tran dip_fast_v min v(vdd_seq) from=530n to=2.2u
    echo "dip_fast_low_v = $&dip_fast_v"
  end

  * ASSERT LEVEL
  * Read on the slow dip, against the settled vdd_seq before it and the
  * release on the slow ramp. A dip that never asserts the reset fails both
  * rows that use the level.
  if r eq 3
    let t_assert = -1
    let t_on = -1
    meas tran seq_settled find v(vdd_seq) at=1.0005m
    meas tran t_assert when rel_x=0 fall=last from=1.00052m to=1.15052m
    meas tran t_on when rel_x=0 rise=last from=0 to=1.00052m
    let assert_v = 10
    if t_assert gt 0
      meas tran assert_at find v(vdd_seq) at=$&t_assert
      let assert_v = assert_at
      set assert_level = "$&assert_v"
    end
    let on_v = 0
    if t_on gt 0
      meas tran on_at find v(vdd_seq) at=$&t_on
      let on_v = on_at
    end
    meas tran dip_slow_v min v(vdd_seq) from=1.00052m to=1.3m
    let headroom_mv = (seq_settled - assert_v) * 1e3
    let hysteresis_mv = (on_v - assert_v) * 1e3
    echo "release_slow_ramp_v = $&on_v"
    echo "assert_v = $&assert_v"
    echo "hysteresis_mv = $&hysteresis_mv"
    echo "settled_vdd_seq_v = $&seq_settled"
    echo "assert_headroom_mv = $&headroom_mv"
    echo "dip_slow_low_v = $&dip_slow_v"
  end

  let next = r + 1
  set run_index = "$&next"
end

* FIGURES
let release_v = $release_level
let ff_v = $ff_level
let assert_v = $assert_level
let margin_mv = (release_v - ff_v) * 1e3
let assert_margin_mv = (assert_v - ff_v) * 1e3
echo "ff_working_v = $ff_level"
echo "release_v = $release_level"
echo "release_margin_mv = $&margin_mv"
echo "assert_margin_mv = $&assert_margin_mv"
echo "missed_resets = $missed_count"
.endc
.end
