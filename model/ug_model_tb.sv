// Takes the model through a wake-up into TX, a square ripple on the I/O rail and both states' loss sweeps.
`timescale 1ns / 1ps

module ug_model_tb;

  logic pd;
  logic en;
  logic iso_tx;
  logic iso_rx;
  real  vddio;
  real  freq_ghz;
  real  ib_tx_ma;
  real  ib_rx_ma;
  real  loss_tx_db;
  real  loss_rx_db;
  logic made_tx;
  logic made_rx;

  ug_model model (.*);

  localparam real ENABLE_NS = 100.0;
  localparam real RIPPLE_START_NS = 1200.0;
  localparam real EDGE_NS = 1.0;
  localparam real SAMPLE_NS = 0.1;

  real vdd;
  real ripple_mhz;
  real ripple_v;
  real period_ns;
  real stop_ns;
  real worst_il;
  real worst_iso;
  real loss;
  int  file;
  string wave;

  // RAIL
  // Square ripple with straight edges, its first edge rising
  function automatic real rail(input real t);
    real phase;
    real half;
    if (t < RIPPLE_START_NS) return vdd - 0.5 * ripple_v;
    half = 0.5 * period_ns;
    phase = (t - RIPPLE_START_NS) - period_ns * $floor((t - RIPPLE_START_NS) / period_ns);
    if (phase < EDGE_NS) return vdd - 0.5 * ripple_v + ripple_v * phase / EDGE_NS;
    if (phase < half) return vdd + 0.5 * ripple_v;
    if (phase < half + EDGE_NS) return vdd + 0.5 * ripple_v - ripple_v * (phase - half) / EDGE_NS;
    return vdd - 0.5 * ripple_v;
  endfunction

  initial begin
    if (!$value$plusargs("vddio=%f", vdd)) $fatal(1, "no +vddio");
    if (!$value$plusargs("ripple_mhz=%f", ripple_mhz)) ripple_mhz = 1.0;
    if (!$value$plusargs("ripple_v=%f", ripple_v)) ripple_v = 0.05;
    if (!$value$plusargs("wave=%s", wave)) wave = "model_wave.csv";
    period_ns = 1e3 / ripple_mhz;
    stop_ns = RIPPLE_START_NS + 3.0 * period_ns;

    pd = 1'b0;
    en = 1'b0;
    iso_tx = 1'b0;
    iso_rx = 1'b0;
    vddio = rail(0.0);
    freq_ghz = 140.0;

    file = $fopen(wave, "w");
    if (file == 0) $fatal(1, "can't write %s", wave);
    $fdisplay(file, "time_ns,vddio,ib_tx_ma,ib_rx_ma,loss_tx_db,loss_rx_db");

    // WAKE-UP INTO TX, THEN RIPPLE
    #(ENABLE_NS);
    en = 1'b1;
    iso_rx = 1'b1;
    while ($realtime < stop_ns) begin
      #(SAMPLE_NS);
      vddio = rail($realtime);
      $fdisplay(file, "%.2f,%.6f,%.7f,%.7f,%.6f,%.6f", $realtime, vddio, ib_tx_ma, ib_rx_ma, loss_tx_db, loss_rx_db);
    end
    $fclose(file);

    // LOSS IN BOTH STATES
    vddio = vdd;
    worst_il = 0.0;
    worst_iso = 1e9;
    repeat (2) begin
      #(200.0);
      freq_ghz = 140.0;
      #(1.0);
      loss = iso_rx ? loss_tx_db : loss_rx_db;
      if (loss > worst_il) worst_il = loss;
      for (freq_ghz = 125.0; freq_ghz <= 155.0; freq_ghz = freq_ghz + 1.0) begin
        #(1.0);
        loss = iso_rx ? loss_rx_db : loss_tx_db;
        if (loss < worst_iso) worst_iso = loss;
      end
      iso_tx = 1'b1;
      #(20.0);
      iso_rx = 1'b0;
    end
    $display("il_140_db = %.4f", worst_il);
    $display("iso_min_db = %.4f", worst_iso);
    $finish;
  end

endmodule
