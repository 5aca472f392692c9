// Drives the model through the transistor benches' wake-up into TX, with a square ripple on the I/O rail and an optional loss of the rail.
`timescale 1ns / 1ps

module ug_model_tb #(
  parameter CORNER = "typical",
  parameter real TEMP_C = 27.0
);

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
  logic io_ok;

  ug_model #(.CORNER(CORNER), .TEMP_C(TEMP_C)) model (.*);

  // As in benches/wake.sp and benches/ripple_freq.sp
  localparam real RAMP_NS = 20.0;
  localparam real PD_FALL_NS = 41.0;
  localparam real ENABLE_NS = 100.0;
  localparam real RIPPLE_START_NS = 100.0;
  localparam real EDGE_NS = 1.0;
  localparam real LOSS_FALL_NS = 20.0;
  // Half a model step off the model's own, so that each step reads a settled rail
  localparam real SAMPLE_NS = 0.05;

  real vdd;
  real ripple_mhz;
  real ripple_v;
  real period_ns;
  real stop_ns;
  real loss_ns;
  real write_ns;
  real written_ns;
  int  file;
  string wave;

  // RAIL
  // Ramp from zero to the low level, then a square ripple with straight edges, its first edge
  // rising, and from loss_ns a fall to 0 V
  function automatic real rail(input real t);
    real phase;
    real half;
    real level;
    if (t < RAMP_NS) return (vdd - 0.5 * ripple_v) * t / RAMP_NS;
    if (t < RIPPLE_START_NS || ripple_v == 0.0) level = vdd - 0.5 * ripple_v;
    else begin
      half = 0.5 * period_ns;
      phase = (t - RIPPLE_START_NS) - period_ns * $floor((t - RIPPLE_START_NS) / period_ns);
      if (phase < EDGE_NS) level = vdd - 0.5 * ripple_v + ripple_v * phase / EDGE_NS;
      else if (phase < half) level = vdd + 0.5 * ripple_v;
      else if (phase < half + EDGE_NS) level = vdd + 0.5 * ripple_v - ripple_v * (phase - half) / EDGE_NS;
      else level = vdd - 0.5 * ripple_v;
    end
    if (loss_ns >= 0.0 && t >= loss_ns) begin
      if (t >= loss_ns + LOSS_FALL_NS) return 0.0;
      return level * (1.0 - (t - loss_ns) / LOSS_FALL_NS);
    end
    return level;
  endfunction

  initial begin
    if (!$value$plusargs("vddio=%f", vdd)) $fatal(1, "no +vddio");
    if (!$value$plusargs("ripple_mhz=%f", ripple_mhz)) ripple_mhz = 1.0;
    if (!$value$plusargs("ripple_v=%f", ripple_v)) ripple_v = 0.05;
    if (!$value$plusargs("stop_ns=%f", stop_ns)) stop_ns = 1200.0;
    if (!$value$plusargs("loss_ns=%f", loss_ns)) loss_ns = -1.0;
    if (!$value$plusargs("write_ns=%f", write_ns)) write_ns = SAMPLE_NS;
    if (!$value$plusargs("wave=%s", wave)) wave = "model_wave.csv";
    period_ns = 1e3 / ripple_mhz;

    pd = 1'b1;
    en = 1'b0;
    iso_tx = 1'b0;
    iso_rx = 1'b0;
    vddio = 0.0;
    freq_ghz = 140.0;

    file = $fopen(wave, "w");
    if (file == 0) $fatal(1, "can't write %s", wave);
    $fdisplay(file, "time_ns,vddio,ib_tx_ma,ib_rx_ma,loss_tx_db,loss_rx_db,io_ok");

    // WAKE-UP INTO TX WITH THE RIPPLE
    written_ns = -write_ns;
    #(0.5 * SAMPLE_NS);
    while ($realtime < stop_ns) begin
      vddio = rail($realtime);
      if ($realtime >= PD_FALL_NS) pd = 1'b0;
      if ($realtime >= ENABLE_NS) begin
        en = 1'b1;
        iso_rx = 1'b1;
      end
      #(SAMPLE_NS);
      if ($realtime - written_ns >= write_ns - 0.5 * SAMPLE_NS) begin
        $fdisplay(file, "%.3f,%.6f,%.8f,%.8f,%.6f,%.6f,%0d", $realtime, vddio, ib_tx_ma, ib_rx_ma, loss_tx_db, loss_rx_db, io_ok);
        written_ns = $realtime;
      end
    end
    $fclose(file);

    $display("made_tx = %0d", made_tx);
    $display("made_rx = %0d", made_rx);
    $display("io_ok = %0d", io_ok);
    $finish;
  end

endmodule
