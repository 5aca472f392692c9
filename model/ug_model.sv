// Real-number model of the Ullgate switch macro, with every corner's parameters fitted by model/fit.py at -40, 27 and 125 C.
`timescale 1ns / 1ps

module ug_model #(
  parameter CORNER = "typical",   // typical, slow or fast
  parameter real TEMP_C = 27.0    // between the fit temperatures the tables are interpolated
) (
  input  logic pd,
  input  logic en,
  input  logic iso_tx,
  input  logic iso_rx,
  input  real  vddio,        // V, required
  input  real  freq_ghz,
  output real  ib_tx_ma,     // each device of the TX pair
  output real  ib_rx_ma,     // each device of the RX pair
  output real  loss_tx_db,   // ANT to TX
  output real  loss_rx_db,   // ANT to RX
  output logic made_tx,      // TX pair under MADE_MA, so ANT reaches TX
  output logic made_rx,
  output logic io_ok         // rail good for the restart delay, low in power-down
);

  // RF STATES
  localparam int BOTH_MADE = 0;
  localparam int TX_STATE  = 1;
  localparam int RX_STATE  = 2;
  localparam int GAP_STATE = 3;
  localparam int POINTS    = 13;     // 110 to 170 GHz
  localparam real FIRST_GHZ = 110.0;
  localparam real STEP_GHZ  = 5.0;

  // FIT SETS, corner by corner, each at -40, 27 and 125 C
  localparam int TEMPS = 3;
  localparam int SETS = 3 * TEMPS;
  localparam int TERMS = 12;         // rail-response terms a set may hold
  localparam int DC_POINTS = 61;     // DC sweep of the rail, 0.6 to 3.6 V
  localparam real DC_FIRST_V = 0.6;
  localparam real DC_STEP_V = 0.05;

  localparam real STEP_NS = 0.05;    // the rail response is discretised for this step
  localparam real MADE_MA = 0.1;
  // A released pair falls from 0.2 mA to under 1 uA in 5 to 6 ns in the route bench
  localparam real SWITCH_TAU_NS = 1.0;

  real fit_temp_c [0:TEMPS-1];
  real fit_vddio [0:SETS-1];
  real fit_final_ma [0:SETS-1];
  real fit_dead_ns [0:SETS-1];
  real fit_rise_ma_per_ns [0:SETS-1];
  real fit_tail_amp [0:SETS-1];
  real fit_tail_tau_ns [0:SETS-1];
  real fit_rise_v [0:SETS-1];
  real fit_fall_v [0:SETS-1];
  real fit_restart_ns [0:SETS-1];
  real fit_io_fall_ns [0:SETS-1];
  real fit_loss_per_ma [0:SETS-1];
  real rail_direct_ma_per_v [0:SETS-1];
  real rail_a_re [0:SETS*TERMS-1];
  real rail_a_im [0:SETS*TERMS-1];
  real rail_b0_re [0:SETS*TERMS-1];
  real rail_b0_im [0:SETS*TERMS-1];
  real rail_b1_re [0:SETS*TERMS-1];
  real rail_b1_im [0:SETS*TERMS-1];
  real rail_rest_re [0:SETS*TERMS-1];
  real rail_rest_im [0:SETS*TERMS-1];
  int  rail_weight [0:SETS*TERMS-1];   // 1 for a real pole, 2 for a pair, 0 unused
  real rail_state_re [0:SETS*TERMS-1];
  real rail_state_im [0:SETS*TERMS-1];
  real dc_ma [0:SETS*DC_POINTS-1];
  real loss_tx_table [0:SETS*4*POINTS-1];
  real loss_rx_table [0:SETS*4*POINTS-1];

  // Selected corner, blended in temperature
  int  corner_number;
  real temp_weight [0:TEMPS-1];
  real vddio_fit;
  real final_ma;
  real dead_ns;
  real rise_ma_per_ns;
  real tail_amp;
  real tail_tau_ns;
  real rise_v;
  real fall_v;
  real restart_ns;
  real io_fall_ns;
  real loss_per_ma;
  real static_fit_ma;

  function automatic real blend(input real cold, input real room, input real hot);
    return temp_weight[0] * cold + temp_weight[1] * room + temp_weight[2] * hot;
  endfunction

  initial begin : load
    int first;
    for (int index = 0; index < SETS * TERMS; index++) rail_weight[index] = 0;
    `include "ug_model_params.svh"
    fit_temp_c[0] = -40.0;
    fit_temp_c[1] = 27.0;
    fit_temp_c[2] = 125.0;

    if (CORNER == "typical") corner_number = 0;
    else if (CORNER == "slow") corner_number = 1;
    else if (CORNER == "fast") corner_number = 2;
    else $fatal(1, "ug_model: no corner %0s, only typical, slow and fast", CORNER);

    // Outside the fit range the nearest fit temperature holds.
    for (int temp = 0; temp < TEMPS; temp++) temp_weight[temp] = 0.0;
    if (TEMP_C <= fit_temp_c[0]) temp_weight[0] = 1.0;
    else if (TEMP_C >= fit_temp_c[TEMPS-1]) temp_weight[TEMPS-1] = 1.0;
    else
      for (int temp = 0; temp < TEMPS - 1; temp++)
        if (TEMP_C >= fit_temp_c[temp] && TEMP_C < fit_temp_c[temp+1]) begin
          temp_weight[temp+1] = (TEMP_C - fit_temp_c[temp]) / (fit_temp_c[temp+1] - fit_temp_c[temp]);
          temp_weight[temp] = 1.0 - temp_weight[temp+1];
        end

    first = corner_number * TEMPS;
    vddio_fit = blend(fit_vddio[first], fit_vddio[first + 1], fit_vddio[first + 2]);
    final_ma = blend(fit_final_ma[first], fit_final_ma[first + 1], fit_final_ma[first + 2]);
    dead_ns = blend(fit_dead_ns[first], fit_dead_ns[first + 1], fit_dead_ns[first + 2]);
    rise_ma_per_ns = blend(fit_rise_ma_per_ns[first], fit_rise_ma_per_ns[first + 1], fit_rise_ma_per_ns[first + 2]);
    tail_amp = blend(fit_tail_amp[first], fit_tail_amp[first + 1], fit_tail_amp[first + 2]);
    tail_tau_ns = blend(fit_tail_tau_ns[first], fit_tail_tau_ns[first + 1], fit_tail_tau_ns[first + 2]);
    rise_v = blend(fit_rise_v[first], fit_rise_v[first + 1], fit_rise_v[first + 2]);
    fall_v = blend(fit_fall_v[first], fit_fall_v[first + 1], fit_fall_v[first + 2]);
    restart_ns = blend(fit_restart_ns[first], fit_restart_ns[first + 1], fit_restart_ns[first + 2]);
    io_fall_ns = blend(fit_io_fall_ns[first], fit_io_fall_ns[first + 1], fit_io_fall_ns[first + 2]);
    loss_per_ma = blend(fit_loss_per_ma[first], fit_loss_per_ma[first + 1], fit_loss_per_ma[first + 2]);
    static_fit_ma = static_ma(vddio_fit);
    if (static_fit_ma <= 0.0) $fatal(1, "ug_model: no current at the fitted rail of %0s", CORNER);
  end

  // WAKE-UP
  // Total current of the on-pair from the internal enable. Nothing flows for the dead
  // time, the current then rises at the rate that the pass gate's slew sets, and
  // the loop brings in the last part exponentially.
  function automatic real wake_ma(input real t);
    real ramp;
    real tail;
    if (t < dead_ns) return 0.0;
    ramp = rise_ma_per_ns * (t - dead_ns);
    tail = final_ma * (1.0 - tail_amp * $exp(-(t - dead_ns) / tail_tau_ns));
    if (tail < ramp) ramp = tail;
    return (ramp > 0.0) ? ramp : 0.0;
  endfunction

  // DROPOUT
  // Settled pair current against the rail, from the DC sweep
  function automatic real static_ma(input real volts);
    real position;
    real fraction;
    real total;
    int  index;
    int  first;
    if (volts < DC_FIRST_V) return 0.0;
    position = (volts - DC_FIRST_V) / DC_STEP_V;
    index = $rtoi(position);
    if (index > DC_POINTS - 2) index = DC_POINTS - 2;
    fraction = position - index;
    total = 0.0;
    for (int temp = 0; temp < TEMPS; temp++) begin
      if (temp_weight[temp] == 0.0) continue;
      first = (corner_number * TEMPS + temp) * DC_POINTS + index;
      total += temp_weight[temp] * (dc_ma[first] + fraction * (dc_ma[first + 1] - dc_ma[first]));
    end
    return (total > 0.0) ? total : 0.0;
  endfunction

  // LOSS TABLES
  function automatic real table_db(input int port, input int state, input real ghz);
    real position;
    real fraction;
    real total;
    int  index;
    int  first;
    position = (ghz - FIRST_GHZ) / STEP_GHZ;
    if (position < 0.0) position = 0.0;
    if (position > POINTS - 1) position = POINTS - 1;
    index = $rtoi(position);
    if (index > POINTS - 2) index = POINTS - 2;
    fraction = position - index;
    total = 0.0;
    for (int temp = 0; temp < TEMPS; temp++) begin
      if (temp_weight[temp] == 0.0) continue;
      first = ((corner_number * TEMPS + temp) * 4 + state) * POINTS + index;
      total += temp_weight[temp] * (port ? loss_rx_table[first] + fraction * (loss_rx_table[first + 1] - loss_rx_table[first])
                                         : loss_tx_table[first] + fraction * (loss_tx_table[first + 1] - loss_tx_table[first]));
    end
    return total;
  endfunction

  // RAIL RESPONSE
  // The pair current's answer to the rail, less its DC part, as a sum of first-order terms
  // fitted to an AC run. Each term's update takes the rail as linear between steps, so a
  // sampled edge gives the spike of a real one. At rest the state sits where a steady rail holds
  // it. Once every state is that close to rest under a steady rail, the terms are skipped
  // until the rail moves, which keeps long logic runs fast.
  localparam real REST_MA = 1e-12;
  bit  rail_settled;
  real rail_settled_ma;

  function automatic real rail_response_ma(input real last, input real now, input bit run);
    real total;
    real set_total;
    real real_part;
    bit  settled;
    int  set;
    int  index;
    if (rail_settled && now == last) return rail_settled_ma;
    settled = (now == last);
    total = 0.0;
    for (int temp = 0; temp < TEMPS; temp++) begin
      set = corner_number * TEMPS + temp;
      if (temp_weight[temp] == 0.0) continue;
      set_total = rail_direct_ma_per_v[set] * now;
      for (int term = 0; term < TERMS; term++) begin
        index = set * TERMS + term;
        if (rail_weight[index] == 0) continue;
        if (run) begin
          real_part = rail_a_re[index] * rail_state_re[index] - rail_a_im[index] * rail_state_im[index]
                    + rail_b0_re[index] * last + rail_b1_re[index] * now;
          rail_state_im[index] = rail_a_re[index] * rail_state_im[index] + rail_a_im[index] * rail_state_re[index]
                               + rail_b0_im[index] * last + rail_b1_im[index] * now;
          rail_state_re[index] = real_part;
          if (real_part - rail_rest_re[index] * now > REST_MA || real_part - rail_rest_re[index] * now < -REST_MA)
            settled = 1'b0;
        end else begin
          rail_state_re[index] = rail_rest_re[index] * now;
          rail_state_im[index] = rail_rest_im[index] * now;
        end
        set_total += rail_weight[index] * rail_state_re[index];
      end
      total += temp_weight[temp] * set_total;
    end
    rail_settled = settled;
    rail_settled_ma = total;
    return total;
  endfunction

  logic on;
  logic on_last;
  logic good;
  logic good_last;
  bit   rail_seen;
  real  t_on;
  real  t_good;
  real  regulated_ma;
  real  vddio_last;
  real  weight_tx;
  real  weight_rx;

  initial begin
    on = 1'b0;
    on_last = 1'b0;
    good = 1'b0;
    good_last = 1'b0;
    io_ok = 1'b0;
    rail_seen = 1'b0;
    t_on = 0.0;
    t_good = 0.0;
    regulated_ma = 0.0;
    vddio_last = 0.0;
    weight_tx = 0.0;
    weight_rx = 0.0;
  end

  // TIME STEP
  always begin : step
    real decay;
    real follow;
    real shared;
    real dynamic;
    int  state;
    #(STEP_NS);
    decay = $exp(-STEP_NS / SWITCH_TAU_NS);

    // A real input left open reads 0.0, as a lost rail does. The rail counts as driven once it
    // has been away from zero, and enabling the macro before then is taken as an open input.
    if (vddio != vddio || vddio > 1e3 || vddio < -1e3)
      $fatal(1, "ug_model: vddio is not a finite voltage at %0t", $realtime);
    if (vddio != 0.0) rail_seen = 1'b1;
    if (en && !pd && !rail_seen)
      $fatal(1, "ug_model: enabled at %0t with vddio never driven", $realtime);

    // RAIL-GOOD DETECTOR
    // The level trips with hysteresis while pd is low. io_ok follows it after the restart
    // delay on a rise and after the detector's own delay on a fall.
    if (pd) good = 1'b0;
    else if (good) good = vddio >= fall_v;
    else good = vddio >= rise_v;
    if (good != good_last) t_good = $realtime;
    good_last = good;
    if (good && !io_ok && $realtime - t_good >= restart_ns) io_ok = 1'b1;
    if (!good && io_ok && $realtime - t_good >= io_fall_ns) io_ok = 1'b0;

    // REGULATED CURRENT
    on = en & ~pd & io_ok;
    if (on && !on_last) t_on = $realtime;
    on_last = on;
    dynamic = rail_response_ma(vddio_last, vddio, on);
    vddio_last = vddio;
    if (on) regulated_ma = wake_ma($realtime - t_on) * static_ma(vddio) / static_fit_ma + dynamic;
    else    regulated_ma = regulated_ma * decay;

    // The regulated current splits over the bases that are switched in
    follow = 1.0 - decay;
    weight_tx = weight_tx + follow * ((on & iso_tx) - weight_tx);
    weight_rx = weight_rx + follow * ((on & iso_rx) - weight_rx);
    shared = (weight_tx + weight_rx > 1.0) ? weight_tx + weight_rx : 1.0;
    ib_tx_ma = regulated_ma * weight_tx / (2.0 * shared);
    ib_rx_ma = regulated_ma * weight_rx / (2.0 * shared);

    made_tx = ib_tx_ma < MADE_MA;
    made_rx = ib_rx_ma < MADE_MA;
    state = (made_tx ? 0 : 2) + (made_rx ? 0 : 1);

    // The isolating pair's current moves the loss of the made path
    loss_tx_db = table_db(0, state, freq_ghz);
    loss_rx_db = table_db(1, state, freq_ghz);
    if (state == TX_STATE) loss_tx_db = loss_tx_db + loss_per_ma * (ib_rx_ma - 0.5 * final_ma);
    if (state == RX_STATE) loss_rx_db = loss_rx_db + loss_per_ma * (ib_tx_ma - 0.5 * final_ma);
  end

endmodule
