// Recovery of ug_seq from every power-up state of its registers, with no reset.
`timescale 1ns / 1ps

module seq_recovery_tb;

  localparam real HALF_PERIOD_NS = 5.0;
  localparam int  COMBINATIONS = 256;     // state, en, iso_tx, iso_rx, ready and selected
  localparam int  RECOVERY_BOUND = 1;     // clock edges before the outputs must agree with the state
  localparam int  SHORT_RUN = 8;          // edges of a run that only checks the recovery
  localparam int  LONGEST_RUN = 640;      // longest wake-up, gap and make step, with margin
  localparam int  HOLD_CYCLES = 20;       // edges that the route is held before a long run ends
  localparam int  TR_EDGES = 3;           // tr reaches the state machine on the third edge
  localparam int  SHORTEST_WAKE = 64;     // edges from en to ready in the shortest wake-up
  localparam int  LOSS_EDGES = 8;         // edges without the rail at the start of a long run
  localparam int  COUNTS = 7;
  localparam int  REPORTED = 20;

  // Counts at both ends, at the limits of the gap and make steps, and in the middle
  localparam logic [COUNTS*9-1:0] COUNT_STARTS = {9'd511, 9'd256, 9'd16, 9'd15, 9'd2, 9'd1, 9'd0};

  logic       clk;
  logic       io_ok;
  logic       tr;
  logic [1:0] gap_sel;
  logic [1:0] wake_sel;
  logic [1:0] run_sync_start;
  logic [1:0] tr_sync_start;
  logic [1:0] io_sync_start;
  logic [8:0] count_start;
  event       load;
  event       unload;

  // SEQUENCERS
  // One for each combination of the state and the registers beside it. rst_n is high and pd low
  // from time zero, so only the forced values set where each one starts.
  logic [COMBINATIONS-1:0] agrees;
  logic [COMBINATIONS-1:0] both_made;
  logic [COMBINATIONS-1:0] enabled;
  logic [COMBINATIONS-1:0] raised;        // ready not low
  logic [COMBINATIONS-1:0] on_route;      // ready with the route that tr selects

  genvar index;
  for (index = 0; index < COMBINATIONS; index++) begin : start
    localparam logic [7:0] CODE = index;

    logic en;
    logic iso_tx;
    logic iso_rx;
    logic ready;

    ug_seq sequencer (
      .clk      (clk),
      .rst_n    (1'b1),
      .pd       (1'b0),
      .io_ok    (io_ok),
      .tr       (tr),
      .gap_sel  (gap_sel),
      .wake_sel (wake_sel),
      .en       (en),
      .iso_tx   (iso_tx),
      .iso_rx   (iso_rx),
      .ready    (ready)
    );

    logic off;
    logic waiting;                        // WAKE or MAKE
    logic gap;                            // GAP or GAP_WAKE
    logic steady;
    logic routed;

    // CONSISTENT STATES
    // The state is decoded with the sequencer's own codes, and an unused code is none of the
    // four. selected is the branch that passes (1 for TX), and the other one is isolated. STEADY
    // holds ready low from a loss of the rail until the next edge.
    assign off = sequencer.state == sequencer.OFF;
    assign waiting = sequencer.state == sequencer.WAKE || sequencer.state == sequencer.MAKE;
    assign gap = sequencer.state == sequencer.GAP || sequencer.state == sequencer.GAP_WAKE;
    assign steady = sequencer.state == sequencer.STEADY;
    assign routed = en === 1'b1 && iso_tx === !sequencer.selected && iso_rx === sequencer.selected;
    assign agrees[index] =
        off     ? en === 1'b0 && iso_tx === 1'b0 && iso_rx === 1'b0 && ready === 1'b0
      : waiting ? routed && ready === 1'b0
      : gap     ? en === 1'b1 && iso_tx === 1'b1 && iso_rx === 1'b1 && ready === 1'b0
      : steady  ? routed && (ready === 1'b1 || (ready === 1'b0 && sequencer.io_good === 1'b0))
      : 1'b0;
    assign both_made[index] = en !== 1'b0 && iso_tx !== 1'b1 && iso_rx !== 1'b1;
    assign enabled[index] = en === 1'b1;
    assign raised[index] = ready !== 1'b0;
    assign on_route[index] = ready === 1'b1 && en === 1'b1 && iso_tx === !tr && iso_rx === tr;

    always @(load) begin
      force sequencer.state    = CODE[7:5];
      force sequencer.en       = CODE[4];
      force sequencer.iso_tx   = CODE[3];
      force sequencer.iso_rx   = CODE[2];
      force sequencer.ready    = CODE[1];
      force sequencer.selected = CODE[0];
      force sequencer.count    = count_start;
      force sequencer.run_sync = run_sync_start;
      force sequencer.tr_sync  = tr_sync_start;
      force sequencer.io_sync  = io_sync_start;
    end

    always @(unload) begin
      release sequencer.state;
      release sequencer.en;
      release sequencer.iso_tx;
      release sequencer.iso_rx;
      release sequencer.ready;
      release sequencer.selected;
      release sequencer.count;
      release sequencer.run_sync;
      release sequencer.tr_sync;
      release sequencer.io_sync;
    end
  end

  // TOTALS
  int starts = 0;
  int unrecovered = 0;
  int longest = 0;

  // ONE BATCH
  // Every combination starts with the same counter, synchronisers and pins. The clock rests low
  // while the registers are loaded, and the outputs are read half a cycle after each edge. With
  // loss_edges above zero io_ok falls between the load and the first read, which clears the io
  // synchroniser and ready as a rail that is absent at power-up would, and it returns after the
  // read of that edge.
  task automatic run_batch(input logic [1:0] run_code, input logic [1:0] io_code, input logic [1:0] tr_code,
                           input logic [8:0] count, input logic route_tx, input logic [1:0] gap, input logic [1:0] wake,
                           input int loss_edges, input bit to_route);
    logic [COMBINATIONS-1:0] recovered;
    logic [COMBINATIONS-1:0] fresh;
    logic [COMBINATIONS-1:0] late;
    logic [COMBINATIONS-1:0] lost;
    logic [COMBINATIONS-1:0] made;
    logic [COMBINATIONS-1:0] misrouted;
    logic [COMBINATIONS-1:0] early;
    logic [COMBINATIONS-1:0] disabled [SHORTEST_WAKE];    // en or io_ok not high, one entry for each of the last samples
    logic [COMBINATIONS-1:0] recently_disabled;
    logic [COMBINATIONS-1:0] failed;
    int    cycle;
    int    held;
    string fault;

    tr = route_tx;
    gap_sel = gap;
    wake_sel = wake;
    run_sync_start = run_code;
    io_sync_start = io_code;
    tr_sync_start = tr_code;
    count_start = count;
    io_ok = 1'b1;
    #(HALF_PERIOD_NS);
    -> load;
    #(1.0);
    -> unload;
    #(0.5);
    if (loss_edges > 0) io_ok = 1'b0;
    #(0.5);

    recovered = '0;
    late = '0;
    lost = '0;
    made = '0;
    misrouted = '0;
    early = '0;
    for (int entry = 0; entry < SHORTEST_WAKE; entry++) disabled[entry] = '0;
    held = 0;
    cycle = 0;
    forever begin
      lost |= recovered & ~agrees;
      fresh = agrees & ~recovered;
      if (fresh != '0 && cycle > longest) longest = cycle;
      if (cycle > RECOVERY_BOUND) late |= fresh;
      recovered |= fresh;
      made |= recovered & both_made;
      if (cycle >= TR_EDGES) misrouted |= raised & ~on_route;
      recently_disabled = '0;
      for (int entry = 0; entry < SHORTEST_WAKE; entry++) recently_disabled |= disabled[entry];
      early |= raised & (recently_disabled | {COMBINATIONS{io_ok !== 1'b1}});
      disabled[cycle % SHORTEST_WAKE] = ~enabled | {COMBINATIONS{io_ok !== 1'b1}};
      held = &on_route ? held + 1 : 0;

      if (!to_route && cycle == SHORT_RUN) break;
      if (to_route && (held > HOLD_CYCLES || cycle == LONGEST_RUN)) break;
      if (cycle == loss_edges) io_ok = 1'b1;

      #(HALF_PERIOD_NS) clk = 1'b1;
      cycle++;
      #(HALF_PERIOD_NS) clk = 1'b0;
    end

    if (~recovered != '0 && cycle > longest) longest = cycle;

    failed = ~recovered | late | made | lost | misrouted | early;
    if (to_route) failed |= ~on_route;
    starts += COMBINATIONS;
    if (failed != '0)
      for (int code = 0; code < COMBINATIONS; code++) begin
        if (!recovered[code])       fault = "never consistent";
        else if (late[code])        fault = "consistent too late";
        else if (made[code])        fault = "both paths made after consistency";
        else if (lost[code])        fault = "left the consistent states";
        else if (misrouted[code])   fault = "ready on a route that tr does not select";
        else if (early[code])       fault = "ready with io_ok low or less than the shortest wake-up after en or io_ok was low";
        else if (failed[code])      fault = "did not end with ready on the route that tr selects";
        else                        continue;
        if (unrecovered < REPORTED)
          $display("FAIL  state %0d en %b iso_tx %b iso_rx %b ready %b selected %b count %0d run_sync %b io_sync %b tr_sync %b tr %b gap_sel %0d wake_sel %0d io_ok low for %0d edges, %0d edges: %s",
                   code[7:5], code[4], code[3], code[2], code[1], code[0], count, run_code, io_code, tr_code,
                   tr, gap_sel, wake_sel, loss_edges, cycle, fault);
        unrecovered++;
      end
  endtask

  // STARTS
  // Every combination of the registers runs until OFF has been left, with both select pins at one
  // extreme and then at the other, once with the rail and once without it. The run and io
  // synchronisers share their start value, because run acts only in OFF and io_good only outside
  // it. Without the rail the io synchroniser is cleared, so those runs cover every pair of run
  // and tr values instead. The long runs start with the run and io synchronisers high and the tr
  // synchroniser holding the other branch, once with the rail and once with io_ok low for the
  // first edges, and go on until every combination holds ready on the route that tr selects.
  // They keep the shortest wake-up to save time, because the wake-up that follows OFF is checked
  // in seq_tb.
  initial begin
    logic [8:0] count;
    logic [1:0] extreme;

    clk = 1'b0;

    for (int loss = 0; loss < 2; loss++)
      for (int sync_code = 0; sync_code < 4; sync_code++)
        for (int tr_code = 0; tr_code < 4; tr_code++)
          for (int count_index = 0; count_index < COUNTS; count_index++)
            for (int pins = 0; pins < 4; pins++) begin
              count = COUNT_STARTS[count_index*9 +: 9];
              extreme = pins[1] ? 2'd3 : 2'd0;
              run_batch(sync_code[1:0], sync_code[1:0], tr_code[1:0], count, pins[0], extreme, extreme,
                        loss ? SHORT_RUN : 0, 1'b0);
            end

    for (int loss = 0; loss < 2; loss++)
      for (int count_index = 0; count_index < COUNTS; count_index++)
        for (int pins = 0; pins < 4; pins++) begin
          count = COUNT_STARTS[count_index*9 +: 9];
          extreme = pins[1] ? 2'd3 : 2'd0;
          run_batch(2'b11, 2'b11, pins[0] ? 2'b00 : 2'b11, count, pins[0], extreme, 2'd0,
                    loss ? LOSS_EDGES : 0, 1'b1);
        end

    $display("starts = %0d", starts);
    $display("recovery_cycles = %0d", longest);
    $display("unrecovered_starts = %0d", unrecovered);
    $display("seq_recovery_tb finished");
    $finish;
  end

endmodule
