// T/R sequencer that orders power-up and break-before-make toggles of the switch.
`timescale 1ns / 1ps

module ug_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       io_ok,     // I/O rail good, 0 while vddio is absent
  input  logic       tr,        // 1 selects ANT to TX
  input  logic [1:0] gap_sel,
  input  logic [1:0] wake_sel,
  output logic       en,
  output logic       iso_tx,
  output logic       iso_rx,
  output logic       ready
);

  // STATES
  // Plain codes rather than an enum, so a test can force the unused ones.
  localparam logic [2:0] OFF      = 3'd0;
  localparam logic [2:0] WAKE     = 3'd1;
  localparam logic [2:0] STEADY   = 3'd2;
  localparam logic [2:0] GAP      = 3'd3;
  localparam logic [2:0] MAKE     = 3'd4;
  localparam logic [2:0] GAP_WAKE = 3'd5;   // gap that ends in a new wake-up wait

  // The released pair carries base current for about 6 ns after its iso bit
  // falls, so ready waits two cycles after the release.
  localparam logic [8:0] MAKE_CYCLES = 9'd1;

  logic       clear_n;
  logic       io_clear_n;
  logic [1:0] run_sync;
  logic [1:0] tr_sync;
  logic [1:0] io_sync;
  logic       run;
  logic       tr_now;
  logic       io_good;
  logic       gapping;    // next state is one of the two gaps
  logic       routed;     // en high, exactly the unselected branch isolated
  logic       reachable;
  logic [2:0] state_next;
  logic [8:0] count_next;
  logic       selected_next;

  // Synthesis must keep the binary code. A recoded one-hot register would
  // bring codes that the recovery below never sees.
  (* fsm_encoding = "none" *)
  logic [2:0] state;
  logic [8:0] count;
  logic       selected;   // branch that passes once the running step ends
  logic [8:0] wake_cycles;
  logic [8:0] gap_cycles;

  // ASYNCHRONOUS CLEAR
  // pd clears every flip-flop at once, so a pulse shorter than a cycle or one
  // with the clock stopped still restarts the whole wake-up.
  assign clear_n = rst_n & ~pd;

  // A loss of the rail clears the io synchroniser and ready at once, so ready
  // falls before the bias does and a loss shorter than a cycle is still seen.
  // When io_ok returns only the synchroniser's first stage has a high input.
  assign io_clear_n = clear_n & io_ok;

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

  // RAIL SYNCHRONISER
  always_ff @(posedge clk or negedge io_clear_n)
    if (!io_clear_n)
      io_sync <= 2'b00;
    else
      io_sync <= {io_sync[0], 1'b1};

  assign io_good = io_sync[1];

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

  // REACHABLE COMBINATIONS
  // Flip-flops that power up without a clear can hold any value. Whatever the
  // machine itself never makes goes to OFF on the next edge, and a normal
  // wake-up follows.
  assign routed = en && iso_tx == !selected && iso_rx == selected;

  // A count left over in STEADY would hold off a tr change with ready high.
  // Elsewhere a long count only stretches a step that keeps ready low. STEADY
  // holds ready low between a loss of the rail and the next edge.
  always_comb
    case (state)
      OFF:           reachable = !en && !iso_tx && !iso_rx && !ready;
      WAKE, MAKE:    reachable = routed && !ready;
      GAP, GAP_WAKE: reachable = en && iso_tx && iso_rx && !ready;
      STEADY:        reachable = routed && (ready || !io_good) && count == '0;
      default:       reachable = 1'b0;
    endcase

  // NEXT STATE
  always_comb begin
    state_next    = state;
    count_next    = count;
    selected_next = selected;
    if (!reachable)
      state_next = OFF;
    else
      case (state)
        OFF:
          if (run) begin
            state_next    = WAKE;
            count_next    = wake_cycles;
            selected_next = tr_now;
          end

        // Each waits out its count. A tr change that arrived meanwhile starts
        // the next gap at once, so ready never rises on a route tr has left.
        // Without the rail the wait is held at its start, and a tr change is
        // taken at once so that the iso bits keep following tr.
        WAKE, MAKE, STEADY:
          if (!io_good && tr_now != selected) begin
            state_next    = GAP_WAKE;
            count_next    = gap_cycles;
            selected_next = tr_now;
          end else if (!io_good) begin
            state_next = WAKE;
            count_next = wake_cycles;
          end else if (count != '0) begin
            count_next = count - 9'd1;
          end else if (tr_now != selected) begin
            state_next    = GAP;
            count_next    = gap_cycles;
            selected_next = tr_now;
          end else begin
            state_next = STEADY;
          end

        // A gap always runs out its count
        GAP, GAP_WAKE:
          if (count != '0) begin
            count_next = count - 9'd1;
            if (!io_good) state_next = GAP_WAKE;
          end else if (state == GAP && io_good) begin
            state_next = MAKE;
            count_next = MAKE_CYCLES;
          end else begin
            state_next = WAKE;
            count_next = wake_cycles;
          end
      endcase
  end

  assign gapping = state_next == GAP || state_next == GAP_WAKE;

  // REGISTERS
  // The outputs are decoded from the next state, so after every edge they
  // agree with the state register.
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      state    <= OFF;
      count    <= '0;
      selected <= 1'b0;
      en       <= 1'b0;
      iso_tx   <= 1'b0;
      iso_rx   <= 1'b0;
    end else begin
      state    <= state_next;
      count    <= count_next;
      selected <= selected_next;
      en       <= state_next != OFF;
      iso_tx   <= gapping || (state_next != OFF && !selected_next);
      iso_rx   <= gapping || (state_next != OFF && selected_next);
    end

  always_ff @(posedge clk or negedge io_clear_n)
    if (!io_clear_n)
      ready <= 1'b0;
    else
      ready <= state_next == STEADY;

endmodule
