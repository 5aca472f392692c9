// Real-number model of the Ullgate switch macro, with its parameters fitted per corner by model/fit.py.
`timescale 1ns / 1ps

module ug_model (
  input  logic pd,
  input  logic en,
  input  logic iso_tx,
  input  logic iso_rx,
  input  real  vddio,        // V
  input  real  freq_ghz,
  output real  ib_tx_ma,     // each device of the TX pair
  output real  ib_rx_ma,     // each device of the RX pair
  output real  loss_tx_db,   // ANT to TX
  output real  loss_rx_db,   // ANT to RX
  output logic made_tx,      // TX pair under MADE_MA, so ANT reaches TX
  output logic made_rx
);

  // RF STATES
  localparam int BOTH_MADE = 0;
  localparam int TX_STATE  = 1;
  localparam int RX_STATE  = 2;
  localparam int GAP_STATE = 3;
  localparam int POINTS    = 13;     // 110 to 170 GHz
  localparam real FIRST_GHZ = 110.0;
  localparam real STEP_GHZ  = 5.0;

  real loss_tx_table [0:4*POINTS-1];
  real loss_rx_table [0:4*POINTS-1];

  // Fitted figures of one corner: wake-up, ripple and the loss tables
  `include "ug_model_params.svh"

  localparam real STEP_NS = 0.05;
  localparam real MADE_MA = 0.1;
  // A released pair falls from 0.2 mA to under 1 uA in 5 to 6 ns in the route bench
  localparam real SWITCH_TAU_NS = 1.0;

  logic on;
  real  t_on;
  real  regulated_ma;
  real  ripple_fast_ma;
  real  vddio_last;
  real  weight_tx;
  real  weight_rx;

  assign on = en & ~pd;

  // WAKE-UP
  // Total current of the on-pair from the enable edge. Nothing flows for the dead
  // time, the current then rises at the rate that the pass gate's slew sets, and
  // the loop brings in the last part exponentially.
  function automatic real wake_ma(input real t);
    real ramp;
    real tail;
    if (t < T_DEAD_NS) return 0.0;
    ramp = RISE_MA_PER_NS * (t - T_DEAD_NS);
    tail = FINAL_MA * (1.0 - TAIL_AMP * $exp(-(t - T_DEAD_NS) / TAIL_TAU_NS));
    if (tail < ramp) ramp = tail;
    return (ramp > 0.0) ? ramp : 0.0;
  endfunction

  // RAIL SENSITIVITY
  // A rail step moves the current by RIPPLE_FAST per volt at once, which decays
  // with RIPPLE_TAU_NS to RIPPLE_SLOW per volt.
  function automatic real ripple_slow_ma(input real v);
    return 1e-3 * RIPPLE_SLOW_UA_PER_V * (v - VDDIO_FIT);
  endfunction

  // LOSS TABLES
  function automatic real table_db(input int port, input int state, input real ghz);
    real position;
    real fraction;
    int  index;
    real low;
    real high;
    position = (ghz - FIRST_GHZ) / STEP_GHZ;
    if (position < 0.0) position = 0.0;
    if (position > POINTS - 1) position = POINTS - 1;
    index = $rtoi(position);
    if (index > POINTS - 2) index = POINTS - 2;
    fraction = position - index;
    low  = port ? loss_rx_table[state * POINTS + index]     : loss_tx_table[state * POINTS + index];
    high = port ? loss_rx_table[state * POINTS + index + 1] : loss_tx_table[state * POINTS + index + 1];
    return low + fraction * (high - low);
  endfunction

  initial begin
    t_on = 0.0;
    regulated_ma = 0.0;
    ripple_fast_ma = 0.0;
    vddio_last = VDDIO_FIT;
    weight_tx = 0.0;
    weight_rx = 0.0;
  end

  always @(posedge on) t_on = $realtime;

  // TIME STEP
  always begin : step
    real decay;
    real follow;
    real shared;
    real volts;
    int  state;
    #(STEP_NS);
    decay = $exp(-STEP_NS / SWITCH_TAU_NS);
    volts = (vddio > 0.0) ? vddio : VDDIO_FIT;

    ripple_fast_ma = ripple_fast_ma * $exp(-STEP_NS / RIPPLE_TAU_NS)
                   + 1e-3 * (RIPPLE_FAST_UA_PER_V - RIPPLE_SLOW_UA_PER_V) * (volts - vddio_last);
    vddio_last = volts;

    if (on) regulated_ma = wake_ma($realtime - t_on) + ripple_slow_ma(volts) + ripple_fast_ma;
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
    if (state == TX_STATE) loss_tx_db = loss_tx_db + LOSS_PER_MA * (ib_rx_ma - 0.5 * FINAL_MA);
    if (state == RX_STATE) loss_rx_db = loss_rx_db + LOSS_PER_MA * (ib_tx_ma - 0.5 * FINAL_MA);
  end

endmodule
