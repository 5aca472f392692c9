// T/R sequencer of the four-element array, with one route for every enabled element.
`timescale 1ns / 1ps

module ug_seq4 (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       io_ok,     // I/O rail good, 0 while vddio is absent
  input  logic       tr,        // 1 selects ANT to TX
  input  logic [1:0] gap_sel,
  input  logic [1:0] wake_sel,
  input  logic [3:0] elem_en,   // static, 1 enables the element
  output logic       en,
  output logic [3:0] elem_on,   // regulator leg of each element
  output logic [3:0] iso_tx,
  output logic [3:0] iso_rx,
  output logic       ready
);

  logic       clear_n;
  logic       io_clear_n;
  logic       sequencer_io_ok;
  logic       sequencer_en;
  logic       sequencer_iso_tx;
  logic       sequencer_iso_rx;
  logic       sequencer_ready;
  logic [3:0] enable_first;
  logic [3:0] enabled;
  logic [3:0] joining;       // enabled, but its leg still off while the array runs
  logic       restart;

  assign clear_n = rst_n & ~pd;
  assign io_clear_n = clear_n & io_ok;

  // SHARED SEQUENCER
  // An element enabled while the array runs restarts the wake-up wait as a
  // one-cycle loss of the rail would. Its leg starts from zero, so ready stays
  // low until that leg has settled, and the other elements keep their route.
  assign sequencer_io_ok = io_ok & ~restart;

  ug_seq sequencer (
    .clk,
    .rst_n,
    .pd,
    .io_ok    (sequencer_io_ok),
    .tr,
    .gap_sel,
    .wake_sel,
    .en       (sequencer_en),
    .iso_tx   (sequencer_iso_tx),
    .iso_rx   (sequencer_iso_rx),
    .ready    (sequencer_ready)
  );

  // ELEMENT ENABLE SYNCHRONISER
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      enable_first <= '0;
      enabled      <= '0;
    end else begin
      enable_first <= elem_en;
      enabled      <= enable_first;
    end

  assign joining = enabled & ~elem_on & {4{en}};

  // ELEMENT OUTPUTS
  // The gating is registered, so an enable that changes on the edge of a
  // toggle cannot glitch an iso bit. Every output is one edge behind the
  // shared sequencer, which keeps its gap and its ready timing.
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      en      <= 1'b0;
      elem_on <= '0;
      iso_tx  <= '0;
      iso_rx  <= '0;
      restart <= 1'b0;
    end else begin
      en      <= sequencer_en;
      elem_on <= enabled & {4{sequencer_en}};
      iso_tx  <= enabled & {4{sequencer_iso_tx}};
      iso_rx  <= enabled & {4{sequencer_iso_rx}};
      restart <= |joining;
    end

  // READY
  // ready covers the enabled elements only. It stays low with none enabled,
  // because nothing then passes, and falls on the edge that turns on a new
  // element's leg.
  always_ff @(posedge clk or negedge io_clear_n)
    if (!io_clear_n)
      ready <= 1'b0;
    else
      ready <= sequencer_ready && enabled != '0 && joining == '0;

endmodule
