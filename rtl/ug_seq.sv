// T/R sequencer that orders power-up and break-before-make toggles of the switch.
`timescale 1ns / 1ps

module ug_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       tr,        // 1 selects ANT to TX
  input  logic [1:0] gap_sel,
  input  logic [1:0] wake_sel,
  output logic       en,
  output logic       iso_tx,
  output logic       iso_rx,
  output logic       ready
);

  typedef enum logic [2:0] {
    OFF    = 3'd0,
    WAKE   = 3'd1,
    STEADY = 3'd2,
    GAP    = 3'd3,
    MAKE   = 3'd4
  } state_t;

  // The released pair's base current takes up to about 15 ns to die at ss and
  // -40 C, so ready waits two cycles after the release.
  localparam logic [8:0] MAKE_CYCLES = 9'd1;

  logic       clear_n;
  logic [1:0] run_sync;
  logic [1:0] tr_sync;
  logic       run;
  logic       tr_now;
  state_t     state;
  logic [8:0] count;
  logic       selected;   // branch that passes once the running step ends
  logic [8:0] wake_cycles;
  logic [8:0] gap_cycles;

  // ASYNCHRONOUS CLEAR
  // pd clears every flip-flop at once, so a pulse shorter than a cycle or one
  // with the clock stopped still restarts the whole wake-up.
  assign clear_n = rst_n & ~pd;

  // RELEASE AND TR SYNCHRONISERS
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      run_sync <= 2'b00;
      tr_sync  <= 2'b00;
    end else begin
      run_sync <= {run_sync[0], 1'b1};
      tr_sync  <= {tr_sync[0], tr};
    end

  assign run    = run_sync[1];
  assign tr_now = tr_sync[1];

  // STEP LENGTHS
  always_comb begin
    case (wake_sel)
      2'd0: wake_cycles = 9'd63;
      2'd1: wake_cycles = 9'd127;
      2'd2: wake_cycles = 9'd255;
      default: wake_cycles = 9'd511;
    endcase
    case (gap_sel)
      2'd0: gap_cycles = 9'd1;
      2'd1: gap_cycles = 9'd3;
      2'd2: gap_cycles = 9'd7;
      default: gap_cycles = 9'd15;
    endcase
  end

  // STATE MACHINE
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      state    <= OFF;
      count    <= '0;
      selected <= 1'b0;
      en       <= 1'b0;
      iso_tx   <= 1'b0;
      iso_rx   <= 1'b0;
      ready    <= 1'b0;
    end else begin
      case (state)
        OFF:
          if (run) begin
            state    <= WAKE;
            count    <= wake_cycles;
            selected <= tr_now;
            en       <= 1'b1;
            iso_tx   <= ~tr_now;
            iso_rx   <= tr_now;
          end

        // Each waits out its count. A tr change that arrived meanwhile starts
        // the next gap at once, so ready never rises on a route tr has left.
        WAKE, MAKE, STEADY:
          if (count != '0) begin
            count <= count - 9'd1;
          end else if (tr_now != selected) begin
            state    <= GAP;
            count    <= gap_cycles;
            selected <= tr_now;
            ready    <= 1'b0;
            if (selected) iso_tx <= 1'b1;
            else          iso_rx <= 1'b1;
          end else begin
            state <= STEADY;
            ready <= 1'b1;
          end

        GAP:
          if (count == '0) begin
            state <= MAKE;
            count <= MAKE_CYCLES;
            if (selected) iso_tx <= 1'b0;
            else          iso_rx <= 1'b0;
          end else begin
            count <= count - 9'd1;
          end

        default:
          state <= OFF;
      endcase
    end

endmodule
