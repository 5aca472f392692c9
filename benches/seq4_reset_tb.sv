// Reset test of ug_seq4 under rst_n and pd, with the clock running and with it stopped.
`timescale 1ns / 1ps

module seq4_reset_tb;

  localparam real HALF_PERIOD_NS = 5.0;
  localparam int  SITUATIONS = 12;
  localparam int  HOLD_CYCLES = 20;
  localparam int  OUTPUTS = 14;

  // Even situations run the clock, odd ones hold it low. The upper six have the rail.
  localparam logic [SITUATIONS-1:0] RESET_LOW  = 12'b110011_110011;
  localparam logic [SITUATIONS-1:0] PD_HIGH    = 12'b111100_111100;
  localparam logic [SITUATIONS-1:0] IO_OK_HIGH = 12'b111111_000000;

  logic                  running_clock;
  logic                  stopped_clock;
  logic [SITUATIONS-1:0] rst_n;
  logic [SITUATIONS-1:0] pd;
  logic [SITUATIONS-1:0] io_ok;
  logic [3:0]            elem_en;
  wire  [OUTPUTS-1:0]    outputs [0:SITUATIONS-1];   // en, elem_on, iso_tx, iso_rx, ready

  genvar i;
  for (i = 0; i < SITUATIONS; i++) begin : situation
    ug_seq4 sequencer (
      .clk      (i % 2 ? stopped_clock : running_clock),
      .rst_n    (rst_n[i]),
      .pd       (pd[i]),
      .io_ok    (io_ok[i]),
      .tr       (1'b1),
      .gap_sel  (2'd0),
      .wake_sel (2'd0),
      .elem_en  (elem_en),
      .en       (outputs[i][13]),
      .elem_on  (outputs[i][12:9]),
      .iso_tx   (outputs[i][8:5]),
      .iso_rx   (outputs[i][4:1]),
      .ready    (outputs[i][0])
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

  // A port bit counts once, however many situations or samples find it unknown
  logic [OUTPUTS-1:0] unknown;

  task automatic sample(input string moment);
    logic [OUTPUTS-1:0] value;
    for (int i = 0; i < SITUATIONS; i++) begin
      value = outputs[i];
      $display("%-50s %-14s en %b elem_on %b iso_tx %b iso_rx %b ready %b", describe(i), moment,
               value[13], value[12:9], value[8:5], value[4:1], value[0]);
      for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
        if ($isunknown(value[bit_index])) unknown[bit_index] = 1'b1;
    end
  endtask

  // The reset pins, io_ok and elem_en start unknown, as they are while the supplies ramp.
  // elem_en stays unknown through the reset and is set to a mixed pattern before the release.
  initial begin
    unknown = '0;
    rst_n = 'x;
    pd = 'x;
    io_ok = 'x;
    elem_en = 'x;
    #(1.0);
    rst_n = ~RESET_LOW;
    pd = PD_HIGH;
    io_ok = IO_OK_HIGH;

    repeat (HOLD_CYCLES) @(negedge running_clock);
    sample("in reset");

    elem_en = 4'b1011;
    repeat (2) @(negedge running_clock);
    rst_n = '1;
    pd = '0;
    repeat (HOLD_CYCLES) @(negedge running_clock);
    sample("after release");

    $display("unknown_outputs = %0d", $countones(unknown));
    $display("seq4_reset_tb finished");
    $finish;
  end

endmodule
