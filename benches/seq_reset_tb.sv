// Reset test of ug_seq under rst_n and pd, with the clock running and with it stopped.
`timescale 1ns / 1ps

module seq_reset_tb;

  localparam real HALF_PERIOD_NS = 5.0;
  localparam int  SITUATIONS = 12;
  localparam int  HOLD_CYCLES = 20;

  // Even situations run the clock, odd ones hold it low. The upper six have the rail.
  localparam logic [SITUATIONS-1:0] RESET_LOW  = 12'b110011_110011;
  localparam logic [SITUATIONS-1:0] PD_HIGH    = 12'b111100_111100;
  localparam logic [SITUATIONS-1:0] IO_OK_HIGH = 12'b111111_000000;

  logic                  running_clock;
  logic                  stopped_clock;
  logic [SITUATIONS-1:0] rst_n;
  logic [SITUATIONS-1:0] pd;
  logic [SITUATIONS-1:0] io_ok;
  wire  [SITUATIONS-1:0] en;
  wire  [SITUATIONS-1:0] iso_tx;
  wire  [SITUATIONS-1:0] iso_rx;
  wire  [SITUATIONS-1:0] ready;

  genvar i;
  for (i = 0; i < SITUATIONS; i++) begin : situation
    ug_seq sequencer (
      .clk      (i % 2 ? stopped_clock : running_clock),
      .rst_n    (rst_n[i]),
      .pd       (pd[i]),
      .io_ok    (io_ok[i]),
      .tr       (1'b1),
      .gap_sel  (2'd0),
      .wake_sel (2'd0),
      .en       (en[i]),
      .iso_tx   (iso_tx[i]),
      .iso_rx   (iso_rx[i]),
      .ready    (ready[i])
    );
  end

  initial begin
    running_clock = 1'b0;
    stopped_clock = 1'b0;
  end

  always #(HALF_PERIOD_NS) running_clock = ~running_clock;

  function automatic string describe(input int index);
    string text;
    if (RESET_LOW[index] && PD_HIGH[index]) text = "rst_n low and pd high";
    else if (RESET_LOW[index])              text = "rst_n low";
    else                                    text = "pd high";
    text = {text, IO_OK_HIGH[index] ? ", io_ok high" : ", io_ok low"};
    if (index % 2) return {text, ", clock stopped"};
    return {text, ", clock running"};
  endfunction

  // A port counts once, however many situations or samples find it unknown
  logic [3:0] unknown;

  task automatic sample(input string moment);
    logic [3:0] outputs;
    for (int i = 0; i < SITUATIONS; i++) begin
      outputs = {en[i], iso_tx[i], iso_rx[i], ready[i]};
      $display("%-50s %-14s en %b iso_tx %b iso_rx %b ready %b", describe(i), moment, outputs[3], outputs[2], outputs[1], outputs[0]);
      for (int bit_index = 0; bit_index < 4; bit_index++)
        if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
    end
  endtask

  // The reset pins and io_ok start unknown, as they are while the supplies ramp, and reach
  // their levels 1 ns later.
  initial begin
    unknown = 4'b0000;
    rst_n = 'x;
    pd = 'x;
    io_ok = 'x;
    #(1.0);
    rst_n = ~RESET_LOW;
    pd = PD_HIGH;
    io_ok = IO_OK_HIGH;

    repeat (HOLD_CYCLES) @(negedge running_clock);
    sample("in reset");

    rst_n = '1;
    pd = '0;
    repeat (HOLD_CYCLES) @(negedge running_clock);
    sample("after release");

    $display("unknown_outputs = %0d", $countones(unknown));
    $display("seq_reset_tb finished");
    $finish;
  end

endmodule
