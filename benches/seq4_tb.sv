// Self-checking bench of ug_seq4 driving one real-number model of the macro for each element.
`timescale 1ns / 1ps

module seq4_tb;

  localparam real HALF_PERIOD_NS = 5.0;
  localparam real PERIOD_NS = 2.0 * HALF_PERIOD_NS;
  localparam real VDDIO_V = 3.3;
  localparam real SETTLE_NS = 1000.0;      // hold after ready before the final current is read
  localparam real SETTLE_TOLERANCE = 0.03;
  localparam real OFF_MA = 0.001;          // base current of a disabled element
  localparam real TIME_LIMIT_NS = 200000.0;
  localparam int  TRACE_LENGTH = 4000;
  localparam int  ELEMENTS = 4;
  localparam int  WAKE_CYCLES = 64;        // wake_sel = 0 throughout
  localparam int  RELEASE_EDGES = 4;       // from a release of pd to en
  localparam int  ENABLE_EDGES = 3;        // from a change of elem_en to the element's pins
  localparam int  JOIN_EDGES = 4;          // added to the wait by an element enabled while routed
  localparam int  RAIL_EDGES = 3;          // added to the wait by a return of io_ok
  localparam int  TR_EDGES = 4;            // from a change of tr to the pins while io_ok is low

  // Trace columns, the element columns at COLUMN + element
  localparam int PD = 0;
  localparam int RST_N = 1;
  localparam int TR = 2;
  localparam int EN = 3;
  localparam int READY = 4;
  localparam int IO_OK = 5;
  localparam int ISO_TX = 8;
  localparam int ISO_RX = 12;
  localparam int ELEM_ON = 16;
  localparam int MADE_TX = 20;
  localparam int MADE_RX = 24;
  localparam int ELEM_EN = 28;

  logic       clk;
  logic       rst_n;
  logic       pd;
  logic       io_ok;
  logic       tr;
  logic [1:0] gap_sel;
  logic [1:0] wake_sel;
  logic [3:0] elem_en;
  logic       en;
  logic [3:0] elem_on;
  logic [3:0] iso_tx;
  logic [3:0] iso_rx;
  logic       ready;
  real        vddio;
  real        freq_ghz;
  logic [3:0] made_tx;
  logic [3:0] made_rx;
  real        ib_tx_ma [0:ELEMENTS-1];
  real        ib_rx_ma [0:ELEMENTS-1];

  ug_seq4 sequencer (.*);

  // MODELS
  // Each element's regulator leg is enabled by elem_on and held off while io_ok is low, as the
  // shared regulator does. The bench drives io_ok itself with the rail held at VDDIO_V.
  for (genvar element = 0; element < ELEMENTS; element++) begin : macro
    real ib_tx;
    real ib_rx;
    real loss_tx_db;
    real loss_rx_db;

    ug_model #(.CORNER("typical"), .TEMP_C(27.0)) model (
      .pd, .en(elem_on[element] & io_ok), .iso_tx(iso_tx[element]), .iso_rx(iso_rx[element]), .vddio, .freq_ghz,
      .ib_tx_ma(ib_tx), .ib_rx_ma(ib_rx), .loss_tx_db, .loss_rx_db,
      .made_tx(made_tx[element]), .made_rx(made_rx[element]), .io_ok()
    );

    always @(ib_tx) ib_tx_ma[element] = ib_tx;
    always @(ib_rx) ib_rx_ma[element] = ib_rx;
  end

  // CLOCK
  // A stopped clock parks low: a high phase in progress is finished first.
  bit clock_running;
  int edges;

  initial begin
    clk = 1'b0;
    clock_running = 1'b1;
    edges = 0;
  end

  always #(HALF_PERIOD_NS) if (clock_running || clk) clk = ~clk;

  always @(posedge clk) edges = edges + 1;

  // TRACE
  // Every change of the pins and the made flags is kept with its time and clock edge, from the
  // start of the running scenario. Values are read 1 ps after the change, so that outputs
  // switched on one edge land in one entry.
  real         trace_time [0:TRACE_LENGTH-1];
  int          trace_edge [0:TRACE_LENGTH-1];
  logic [31:0] trace_value [0:TRACE_LENGTH-1];
  int          entries = 0;

  function automatic logic [31:0] pins_now;
    return {elem_en, made_rx, made_tx, elem_on, iso_rx, iso_tx, 2'b00, io_ok, ready, en, tr, rst_n, pd};
  endfunction

  always @(pd, rst_n, io_ok, tr, en, ready, elem_en, elem_on, iso_tx, iso_rx, made_tx, made_rx) begin : recorder
    real changed_at;
    int  changed_edge;
    changed_at = $realtime;
    changed_edge = edges;
    #(0.001);
    if (entries == TRACE_LENGTH) $fatal(1, "seq4_tb: trace full");
    trace_time[entries] = changed_at;
    trace_edge[entries] = changed_edge;
    trace_value[entries] = pins_now();
    entries = entries + 1;
  end

  // First entry at or after a time in which a column takes a value
  function automatic int find_change(input int column, input logic value, input real after_ns);
    for (int i = 1; i < entries; i++)
      if (trace_time[i] >= after_ns && trace_value[i][column] === value && trace_value[i-1][column] !== value)
        return i;
    return -1;
  endfunction

  function automatic int count_changes(input int column, input logic value, input real from_ns, input real to_ns);
    int found;
    found = 0;
    for (int i = 1; i < entries; i++)
      if (trace_time[i] >= from_ns && trace_time[i] <= to_ns
          && trace_value[i][column] === value && trace_value[i-1][column] !== value)
        found++;
    return found;
  endfunction

  function automatic int moves(input int column, input real from_ns, input real to_ns);
    return count_changes(column, 1'b0, from_ns, to_ns) + count_changes(column, 1'b1, from_ns, to_ns);
  endfunction

  task automatic dump_trace;
    $display("  trace of the scenario:");
    $display("  %12s %6s  pd rst_n io_ok tr en ready  elem_en elem_on iso_tx iso_rx made_tx made_rx", "time_ns", "edge");
    for (int i = 0; i < entries; i++)
      $display("  %12.3f %6d  %b  %b     %b     %b  %b  %b      %b    %b    %b   %b   %b    %b",
               trace_time[i], trace_edge[i], trace_value[i][PD], trace_value[i][RST_N], trace_value[i][IO_OK],
               trace_value[i][TR], trace_value[i][EN], trace_value[i][READY], trace_value[i][ELEM_EN+:4],
               trace_value[i][ELEM_ON+:4], trace_value[i][ISO_TX+:4], trace_value[i][ISO_RX+:4],
               trace_value[i][MADE_TX+:4], trace_value[i][MADE_RX+:4]);
  endtask

  // CHECKS
  string scenario;
  bit    scenario_failed;
  int    checks;
  int    failures;

  initial begin
    checks = 0;
    failures = 0;
  end

  task automatic check(input string name, input bit passed, input string detail);
    checks++;
    if (passed) begin
      $display("pass  %s", name);
    end else begin
      failures++;
      scenario_failed = 1'b1;
      $display("FAIL  %s: %s", name, detail);
    end
  endtask

  // WATCHERS
  // An element is armed from a rise of ready with its leg on until its leg, en or io_ok falls,
  // because its pairs carry no current before the wake-up wait ends.
  logic [3:0] armed;
  string      both_made_fault;
  string      ready_fault;
  string      pins_fault;
  string      current_fault;
  logic       tr_last;
  logic       tr_before;
  int         tr_change_edge;
  int         enable_change_edge [0:ELEMENTS-1];
  real        ready_ma [0:ELEMENTS-1];   // current of the biased pair at the last rise of ready

  initial begin
    armed = '0;
    tr_change_edge = -100;
    for (int element = 0; element < ELEMENTS; element++) enable_change_edge[element] = -100;
  end

  always @(tr) begin
    tr_before = tr_last;
    tr_last = tr;
    tr_change_edge = edges;
  end

  for (genvar element = 0; element < ELEMENTS; element++) begin : watch
    always @(elem_en[element]) enable_change_edge[element] = edges;
    always @(negedge elem_on[element]) armed[element] = 1'b0;
  end

  always @(negedge en or posedge pd or negedge rst_n or negedge io_ok) armed = '0;

  function automatic bit disabled_long(input int element);
    return elem_en[element] === 1'b0 && edges - enable_change_edge[element] >= ENABLE_EDGES;
  endfunction

  always @(made_tx, made_rx)
    for (int element = 0; element < ELEMENTS; element++)
      if (armed[element] && made_tx[element] === 1'b1 && made_rx[element] === 1'b1 && both_made_fault == "")
        both_made_fault = $sformatf("element %0d made both paths at %0.3f ns (ib_tx %0.4f mA, ib_rx %0.4f mA)",
                                    element, $realtime, ib_tx_ma[element], ib_rx_ma[element]);

  // An element's leg is never on with both pairs off, and a disabled element is off altogether
  always @(elem_en, elem_on, iso_tx, iso_rx, edges) begin : pins_watch
    #(0.001);
    for (int element = 0; element < ELEMENTS; element++) begin
      if (elem_on[element] === 1'b1 && iso_tx[element] !== 1'b1 && iso_rx[element] !== 1'b1 && pins_fault == "")
        pins_fault = $sformatf("element %0d has its leg on with iso_tx %b and iso_rx %b at %0.3f ns (edge %0d)",
                               element, iso_tx[element], iso_rx[element], $realtime, edges);
      if (disabled_long(element) && {elem_on[element], iso_tx[element], iso_rx[element]} !== 3'b000 && pins_fault == "")
        pins_fault = $sformatf("disabled element %0d has elem_on %b, iso_tx %b and iso_rx %b at %0.3f ns (edge %0d)",
                               element, elem_on[element], iso_tx[element], iso_rx[element], $realtime, edges);
    end
  end

  // The models update every 50 ps, so the currents are read once a cycle. The read waits 1 ps
  // past the falling edge, on which the scenarios move elem_en.
  always @(negedge clk) begin
    #(0.001);
    for (int element = 0; element < ELEMENTS; element++)
      if (elem_en[element] === 1'b0 && edges - enable_change_edge[element] >= ENABLE_EDGES + 5
          && (ib_tx_ma[element] > OFF_MA || ib_rx_ma[element] > OFF_MA) && current_fault == "")
        current_fault = $sformatf("disabled element %0d draws %0.4f mA on TX and %0.4f mA on RX at %0.3f ns",
                                  element, ib_tx_ma[element], ib_rx_ma[element], $realtime);
  end

  // tr reaches the state machine on the third edge after it changes, so a change in the last two
  // cycles is not yet expected to show.
  always @(posedge ready) begin : ready_rise
    logic selected;
    logic routed;
    selected = (edges - tr_change_edge >= 3) ? tr : tr_before;
    if (elem_on === 4'b0000 && ready_fault == "")
      ready_fault = $sformatf("ready rose at %0.3f ns (edge %0d) with no element on", $realtime, edges);
    for (int element = 0; element < ELEMENTS; element++) begin
      ready_ma[element] = selected ? ib_rx_ma[element] : ib_tx_ma[element];
      if (elem_on[element] === 1'b1) begin
        armed[element] = 1'b1;
        routed = selected ? (made_tx[element] === 1'b1 && made_rx[element] === 1'b0)
                          : (made_rx[element] === 1'b1 && made_tx[element] === 1'b0);
        if (!routed && ready_fault == "")
          ready_fault = $sformatf("ready rose at %0.3f ns (edge %0d) with element %0d's made_tx %b and made_rx %b while tr selects %s since edge %0d",
                                  $realtime, edges, element, made_tx[element], made_rx[element], selected ? "TX" : "RX",
                                  tr_change_edge);
      end
    end
  end

  task automatic begin_scenario(input string name);
    scenario = name;
    scenario_failed = 1'b0;
    both_made_fault = "";
    ready_fault = "";
    pins_fault = "";
    current_fault = "";
    trace_time[0] = $realtime;
    trace_edge[0] = edges;
    trace_value[0] = pins_now();
    entries = 1;
    $display("");
    $display("%s (from %0.3f ns)", name, $realtime);
  endtask

  task automatic end_scenario;
    check({scenario, ": no element made both paths"}, both_made_fault == "", both_made_fault);
    check({scenario, ": ready only with the selected path made on every element that is on"}, ready_fault == "",
          ready_fault);
    check({scenario, ": every leg that is on has a pair on, and disabled elements are off"}, pins_fault == "",
          pins_fault);
    check({scenario, ": disabled elements draw no base current"}, current_fault == "", current_fault);
    if (scenario_failed) dump_trace();
  endtask

  // STEPS
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // Power-down with new static pins, released on a falling clock edge
  task automatic power_cycle(input logic route_tx, input logic [1:0] gap, input logic [3:0] pattern,
                             output real release_ns, output int release_edge);
    @(negedge clk);
    pd = 1'b1;
    cycles(4);
    tr = route_tx;
    gap_sel = gap;
    elem_en = pattern;
    cycles(4);
    pd = 1'b0;
    release_ns = $realtime;
    release_edge = edges;
  endtask

  // The pins of the enabled elements against a pattern: each of them high, every other low
  function automatic bit pins_are(input int column, input int index, input logic [3:0] pattern);
    return trace_value[index][column+:4] === pattern;
  endfunction

  // Wake-up from a release of pd. Every enabled element's leg and its isolating bit rise with en.
  task automatic wake_checks(input string label, input real release_ns, input int release_edge, input logic [3:0] pattern);
    logic  route_tx;
    int    enable;
    int    ready_rise;
    string detail;
    route_tx = tr;
    cycles(WAKE_CYCLES + 10);

    enable = find_change(EN, 1'b1, release_ns);
    detail = "en never rose";
    if (enable >= 0)
      detail = $sformatf("en rose %0d edges after the release with elem_on %b, iso_tx %b and iso_rx %b", trace_edge[enable] - release_edge,
                         trace_value[enable][ELEM_ON+:4], trace_value[enable][ISO_TX+:4], trace_value[enable][ISO_RX+:4]);
    check($sformatf("%s: en, elem_on %b and %s %b on edge %0d after the release, %s low", label, pattern,
                    route_tx ? "iso_rx" : "iso_tx", pattern, RELEASE_EDGES, route_tx ? "iso_tx" : "iso_rx"),
          enable >= 0 && trace_edge[enable] - release_edge == RELEASE_EDGES && pins_are(ELEM_ON, enable, pattern)
          && pins_are(route_tx ? ISO_RX : ISO_TX, enable, pattern) && pins_are(route_tx ? ISO_TX : ISO_RX, enable, 4'b0000),
          detail);

    ready_rise = find_change(READY, 1'b1, release_ns);
    if (pattern == 4'b0000) begin
      check({label, ": ready stays low with no element enabled"}, ready_rise < 0, "ready rose");
    end else begin
      detail = "en or ready never rose";
      if (enable >= 0 && ready_rise >= 0)
        detail = $sformatf("ready rose %0d cycles after en", trace_edge[ready_rise] - trace_edge[enable]);
      check($sformatf("%s: ready %0d cycles after en", label, WAKE_CYCLES),
            enable >= 0 && ready_rise >= 0 && trace_edge[ready_rise] - trace_edge[enable] == WAKE_CYCLES, detail);
    end
  endtask

  // Each element's current at the last rise of ready against its final value, once the
  // current has settled on the route it had at that rise
  task automatic settled_current_checks(input string label, input logic [3:0] pattern);
    real   final_ma;
    string detail;
    for (int element = 0; element < ELEMENTS; element++)
      if (pattern[element]) begin
        final_ma = tr ? ib_rx_ma[element] : ib_tx_ma[element];
        detail = $sformatf("%0.5f mA at ready against %0.5f mA final", ready_ma[element], final_ma);
        check($sformatf("%s: element %0d's base current within 3%% of its final value when ready rises", label, element),
              final_ma > 0.0 && ready_ma[element] >= (1.0 - SETTLE_TOLERANCE) * final_ma
              && ready_ma[element] <= (1.0 + SETTLE_TOLERANCE) * final_ma, detail);
      end
  endtask

  // One toggle, checked on every enabled element's pins after it has run out
  task automatic toggle_checks(input string label, input logic route_tx, input int gap_cycles, input logic [3:0] pattern);
    real   start;
    int    outgoing;
    int    incoming;
    int    raised;
    int    released;
    int    first_raised;
    int    ready_fall;
    int    ready_rise;
    bit    passed;
    string detail;
    @(negedge clk);
    start = $realtime;
    tr = route_tx;
    cycles(gap_cycles + 8);

    // The branch that was passing is isolated first, then the new one is released
    outgoing = route_tx ? ISO_RX : ISO_TX;
    incoming = route_tx ? ISO_TX : ISO_RX;
    first_raised = -1;
    for (int element = 0; element < ELEMENTS; element++) begin
      raised = find_change(outgoing + element, 1'b1, start);
      released = find_change(incoming + element, 1'b0, start);
      if (pattern[element]) begin
        detail = "an iso bit never moved";
        if (raised >= 0 && released >= 0)
          detail = $sformatf("raised on edge %0d, released on edge %0d", trace_edge[raised], trace_edge[released]);
        passed = raised >= 0 && released >= 0 && trace_edge[released] - trace_edge[raised] == gap_cycles
                 && moves(outgoing + element, start, $realtime) == 1 && moves(incoming + element, start, $realtime) == 1
                 && (first_raised < 0 || raised == first_raised);
        check($sformatf("%s: element %0d's %s up for %0d cycles before %s falls, with the other elements", label, element,
                        route_tx ? "iso_rx" : "iso_tx", gap_cycles, route_tx ? "iso_tx" : "iso_rx"),
              passed, detail);
        if (first_raised < 0) first_raised = raised;
      end else begin
        check($sformatf("%s: disabled element %0d's pins still", label, element),
              moves(outgoing + element, start, $realtime) + moves(incoming + element, start, $realtime)
              + moves(ELEM_ON + element, start, $realtime) == 0, "an iso bit or elem_on moved");
      end
    end

    ready_fall = find_change(READY, 1'b0, start);
    ready_rise = find_change(READY, 1'b1, start);
    if (pattern == 4'b0000) begin
      check({label, ": ready stays low with no element enabled"}, ready === 1'b0 && ready_rise < 0, "ready rose");
    end else begin
      released = -1;
      for (int element = 0; element < ELEMENTS; element++)
        if (pattern[element] && released < 0) released = find_change(incoming + element, 1'b0, start);
      detail = "ready or the iso bits never moved";
      if (ready_fall >= 0 && ready_rise >= 0 && released >= 0 && first_raised >= 0)
        detail = $sformatf("ready fell on edge %0d and rose on edge %0d, the gap ran from edge %0d to %0d", trace_edge[ready_fall],
                           trace_edge[ready_rise], trace_edge[first_raised], trace_edge[released]);
      check({label, ": ready low through the gap and up two cycles after the release"},
            first_raised >= 0 && released >= 0 && ready_fall >= 0 && ready_rise >= 0
            && trace_time[ready_fall] <= trace_time[first_raised] && trace_edge[ready_rise] - trace_edge[released] == 2
            && count_changes(READY, 1'b1, start, $realtime) == 1,
            detail);
    end
  endtask

  // pd from a routed state, with en, ready and the pins before it
  task automatic cleared_check(input string label, input int edge_at_assert, input logic [13:0] previous);
    check({label, ": en, elem_on, iso_tx, iso_rx and ready cleared before the next edge"},
          previous[13] === 1'b1 && previous[0] === 1'b1 && {en, elem_on, iso_tx, iso_rx, ready} === 14'd0
          && edges == edge_at_assert,
          $sformatf("before pd en %b elem_on %b iso_tx %b iso_rx %b ready %b, after it en %b elem_on %b iso_tx %b iso_rx %b ready %b, %0d edges after",
                    previous[13], previous[12:9], previous[8:5], previous[4:1], previous[0], en, elem_on, iso_tx, iso_rx, ready,
                    edges - edge_at_assert));
  endtask

  // Pins of the elements other than the one that changes, held since a time
  task automatic others_held(input string label, input int changed, input real from_ns);
    int moved;
    moved = 0;
    for (int element = 0; element < ELEMENTS; element++)
      if (element != changed)
        moved += moves(ISO_TX + element, from_ns, $realtime) + moves(ISO_RX + element, from_ns, $realtime)
                 + moves(ELEM_ON + element, from_ns, $realtime);
    check({label, ": the other elements' pins held"}, moved == 0 && moves(EN, from_ns, $realtime) == 0,
          $sformatf("%0d moves of their pins, %0d of en", moved, moves(EN, from_ns, $realtime)));
  endtask

  // An element enabled while the array is routed: its leg and isolating bit rise together, ready
  // falls on that edge at the latest and returns once after the whole wake-up wait.
  task automatic join_checks(input string label, input int element);
    real   start;
    int    change_edge;
    int    turned_on;
    int    isolate;
    int    ready_fall;
    int    ready_rise;
    logic  route_tx;
    bit    ready_before;
    string detail;
    @(negedge clk);
    start = $realtime;
    change_edge = edges;
    route_tx = tr;
    ready_before = ready;
    elem_en[element] = 1'b1;
    cycles(WAKE_CYCLES + JOIN_EDGES + 10);

    turned_on = find_change(ELEM_ON + element, 1'b1, start);
    isolate = find_change((route_tx ? ISO_RX : ISO_TX) + element, 1'b1, start);
    detail = "elem_on or the iso bit never rose";
    if (turned_on >= 0 && isolate >= 0)
      detail = $sformatf("elem_on rose %0d edges after elem_en, the iso bit %0d", trace_edge[turned_on] - change_edge,
                         trace_edge[isolate] - change_edge);
    check($sformatf("%s: elem_on and %s of element %0d together %0d edges after elem_en, %s low", label,
                    route_tx ? "iso_rx" : "iso_tx", element, ENABLE_EDGES, route_tx ? "iso_tx" : "iso_rx"),
          turned_on >= 0 && isolate == turned_on && trace_edge[turned_on] - change_edge == ENABLE_EDGES
          && moves((route_tx ? ISO_TX : ISO_RX) + element, start, $realtime) == 0, detail);

    ready_fall = find_change(READY, 1'b0, start);
    ready_rise = find_change(READY, 1'b1, start);
    if (ready_before) begin
      detail = "ready never fell";
      if (ready_fall >= 0 && turned_on >= 0) detail = $sformatf("ready fell on edge %0d, elem_on rose on edge %0d",
                                                               trace_edge[ready_fall], trace_edge[turned_on]);
      check({label, ": ready falls no later than the new leg turns on"},
            ready_fall >= 0 && turned_on >= 0 && trace_time[ready_fall] <= trace_time[turned_on], detail);
    end
    detail = "elem_on or ready never rose";
    if (turned_on >= 0 && ready_rise >= 0)
      detail = $sformatf("ready rose %0d edges after elem_on and %0d times in all", trace_edge[ready_rise] - trace_edge[turned_on],
                         count_changes(READY, 1'b1, start, $realtime));
    check($sformatf("%s: ready once, %0d edges after elem_on", label, WAKE_CYCLES + JOIN_EDGES),
          turned_on >= 0 && ready_rise >= 0 && trace_edge[ready_rise] - trace_edge[turned_on] == WAKE_CYCLES + JOIN_EDGES
          && count_changes(READY, 1'b1, start, $realtime) == 1, detail);
    others_held(label, element, start);
  endtask

  // An element disabled while routed: its pins fall together, and ready is kept while another
  // element is enabled
  task automatic leave_checks(input string label, input int element);
    real   start;
    int    change_edge;
    int    turned_off;
    bit    last;
    string detail;
    @(negedge clk);
    start = $realtime;
    change_edge = edges;
    elem_en[element] = 1'b0;
    last = elem_en == 4'b0000;
    cycles(ENABLE_EDGES + 10);

    turned_off = find_change(ELEM_ON + element, 1'b0, start);
    detail = "elem_on never fell";
    if (turned_off >= 0)
      detail = $sformatf("elem_on fell %0d edges after elem_en, iso_tx %b and iso_rx %b after it", trace_edge[turned_off] - change_edge,
                         trace_value[turned_off][ISO_TX + element], trace_value[turned_off][ISO_RX + element]);
    check($sformatf("%s: elem_on and the iso bits of element %0d low together %0d edges after elem_en", label, element,
                    ENABLE_EDGES),
          turned_off >= 0 && trace_edge[turned_off] - change_edge == ENABLE_EDGES
          && trace_value[turned_off][ISO_TX + element] === 1'b0 && trace_value[turned_off][ISO_RX + element] === 1'b0
          && moves(ISO_TX + element, start, $realtime) + moves(ISO_RX + element, start, $realtime) == 1, detail);
    if (last)
      check({label, ": ready low with the last element"}, ready === 1'b0
            && turned_off >= 0 && find_change(READY, 1'b0, start) == turned_off, $sformatf("ready %b", ready));
    else
      check({label, ": ready held"}, ready === 1'b1 && moves(READY, start, $realtime) == 0,
            $sformatf("ready %b after %0d moves", ready, moves(READY, start, $realtime)));
    others_held(label, element, start);
  endtask

  // Ready once after a rail loss, exactly a number of edges after io_ok returns
  task automatic rail_return_checks(input string label, input real from_ns, input int return_edge);
    int    ready_rise;
    string detail;
    while (edges < return_edge + WAKE_CYCLES + RAIL_EDGES + 10) cycles(1);
    ready_rise = find_change(READY, 1'b1, from_ns);
    detail = "ready never rose";
    if (ready_rise >= 0)
      detail = $sformatf("ready rose %0d edges after io_ok returned and %0d times in all", trace_edge[ready_rise] - return_edge,
                         count_changes(READY, 1'b1, from_ns, $realtime));
    check($sformatf("%s: ready once, %0d edges after io_ok returns", label, WAKE_CYCLES + RAIL_EDGES),
          ready_rise >= 0 && trace_edge[ready_rise] - return_edge == WAKE_CYCLES + RAIL_EDGES
          && count_changes(READY, 1'b1, from_ns, $realtime) == 1, detail);
  endtask

  task automatic ready_fall_check(input string label, input real lost_ns);
    int    ready_fall;
    string detail;
    ready_fall = find_change(READY, 1'b0, lost_ns);
    detail = "ready never fell";
    if (ready_fall >= 0) detail = $sformatf("ready fell %0.3f ns after io_ok", trace_time[ready_fall] - lost_ns);
    check({label, ": ready low within 1 ns of io_ok"}, ready_fall >= 0 && trace_time[ready_fall] - lost_ns <= 1.0, detail);
  endtask

  task automatic settled_checks(input string label, input logic route_tx, input logic [3:0] pattern);
    check({label, ": final state matches tr and elem_en"},
          en === 1'b1 && ready === (pattern != 4'b0000) && elem_on === pattern
          && iso_tx === (route_tx ? 4'b0000 : pattern) && iso_rx === (route_tx ? pattern : 4'b0000)
          && made_tx === (route_tx ? 4'b1111 : ~pattern) && made_rx === (route_tx ? ~pattern : 4'b1111),
          $sformatf("tr %b en %b ready %b elem_on %b iso_tx %b iso_rx %b made_tx %b made_rx %b",
                    tr, en, ready, elem_on, iso_tx, iso_rx, made_tx, made_rx));
  endtask

  // SCENARIOS
  initial begin : run
    real   release_ns;
    int    release_edge;
    int    asserted_edge;
    int    gap_cycles;
    int    raised;
    int    released;
    int    rise_edge;
    int    change_edge;
    logic  route_tx;
    logic [13:0] previous;
    logic [3:0] pattern;
    string label;
    string detail;
    real   lost_ns;
    real   start;

    vddio = VDDIO_V;
    freq_ghz = 140.0;
    rst_n = 1'b0;
    pd = 1'b0;
    io_ok = 1'b1;
    tr = 1'b1;
    tr_last = 1'b1;
    tr_before = 1'b1;
    gap_sel = 2'd0;
    wake_sel = 2'd0;
    elem_en = 4'b1111;

    // POWER-ON RESET RELEASE
    begin_scenario("power-on wake-up, every element enabled");
    cycles(5);
    rst_n = 1'b1;
    wake_checks(scenario, $realtime, edges, 4'b1111);
    #(SETTLE_NS);
    settled_current_checks(scenario, 4'b1111);
    settled_checks(scenario, 1'b1, 4'b1111);
    end_scenario();

    // EVERY ELEMENT PATTERN AND GAP
    // Each pattern wakes from pd, then toggles both ways at each gap setting. gap_sel is read only
    // when a gap starts, so it is moved between toggles.
    for (int code = 0; code < 16; code++) begin
      pattern = code[3:0];
      route_tx = code[0];
      begin_scenario($sformatf("elem_en=%b", pattern));
      power_cycle(route_tx, 2'd0, pattern, release_ns, release_edge);
      wake_checks(scenario, release_ns, release_edge, pattern);
      for (int setting = 0; setting < 4; setting++) begin
        gap_cycles = 2 << setting;
        @(negedge clk);
        gap_sel = setting[1:0];
        label = $sformatf("%s gap_sel=%0d (%0d cycles)", scenario, setting, gap_cycles);
        toggle_checks({label, route_tx ? " TX to RX" : " RX to TX"}, !route_tx, gap_cycles, pattern);
        toggle_checks({label, route_tx ? " RX to TX" : " TX to RX"}, route_tx, gap_cycles, pattern);
      end
      settled_checks(scenario, route_tx, pattern);
      end_scenario();
    end

    // ELEMENTS ENABLED AND DISABLED WHILE ROUTED
    begin_scenario("elements enabled one by one while routed");
    power_cycle(1'b0, 2'd1, 4'b0001, release_ns, release_edge);
    cycles(WAKE_CYCLES + 10);
    pattern = 4'b0001;
    for (int element = 1; element < ELEMENTS; element++) begin
      join_checks($sformatf("%s, element %0d", scenario, element), element);
      pattern[element] = 1'b1;
      #(SETTLE_NS);
      settled_current_checks($sformatf("%s, element %0d", scenario, element), pattern);
    end
    settled_checks(scenario, 1'b0, 4'b1111);
    end_scenario();

    begin_scenario("elements disabled one by one while routed");
    for (int element = 0; element < ELEMENTS; element++) begin
      leave_checks($sformatf("%s, element %0d", scenario, element), element);
      pattern[element] = 1'b0;
    end
    #(100.0);
    settled_checks(scenario, 1'b0, 4'b0000);
    end_scenario();

    begin_scenario("element enabled with none enabled");
    join_checks({scenario, ", element 2"}, 2);
    #(SETTLE_NS);
    settled_current_checks(scenario, 4'b0100);
    settled_checks(scenario, 1'b0, 4'b0100);
    end_scenario();

    // TOGGLES AROUND A CHANGE OF ELEMENTS
    // An element enabled in the middle of a 4-cycle gap joins with both pairs on, and the wait
    // starts again, so ready rises once after it.
    begin_scenario("element enabled during a gap");
    @(negedge clk);
    start = $realtime;
    tr = 1'b1;
    cycles(3);
    elem_en[0] = 1'b1;
    cycles(WAKE_CYCLES + 20);
    released = find_change(ISO_TX + 2, 1'b0, start);
    check({scenario, ": element 0 turned on inside the gap"},
          released >= 0 && find_change(ELEM_ON + 0, 1'b1, start) >= 0
          && trace_edge[find_change(ELEM_ON + 0, 1'b1, start)] < trace_edge[released],
          "elem_on of element 0 rose after element 2's release or not at all");
    check({scenario, ": element 0 released with element 2"}, released >= 0 && find_change(ISO_TX + 0, 1'b0, start) == released,
          "element 0's iso_tx fell apart from element 2's");
    check({scenario, ": ready once after the toggle"}, count_changes(READY, 1'b1, start, $realtime) == 1,
          $sformatf("ready rose %0d times", count_changes(READY, 1'b1, start, $realtime)));
    #(SETTLE_NS);
    settled_current_checks(scenario, 4'b0101);
    settled_checks(scenario, 1'b1, 4'b0101);
    end_scenario();

    // An element disabled on the edge of a tr change leaves cleanly while the rest toggle
    begin_scenario("element disabled with a tr change");
    @(negedge clk);
    start = $realtime;
    tr = 1'b0;
    elem_en[2] = 1'b0;
    cycles(30);
    check({scenario, ": element 0 isolates TX for 4 cycles before RX is released"},
          find_change(ISO_TX + 0, 1'b1, start) >= 0 && find_change(ISO_RX + 0, 1'b0, start) >= 0
          && trace_edge[find_change(ISO_RX + 0, 1'b0, start)] - trace_edge[find_change(ISO_TX + 0, 1'b1, start)] == 4,
          "element 0's gap was not 4 cycles");
    check({scenario, ": element 2 off with no iso_tx pulse"}, elem_on[2] === 1'b0 && count_changes(ISO_TX + 2, 1'b1, start, $realtime) == 0,
          $sformatf("elem_on %b, iso_tx rose %0d times", elem_on[2], count_changes(ISO_TX + 2, 1'b1, start, $realtime)));
    settled_checks(scenario, 1'b0, 4'b0001);
    end_scenario();

    // RAIL LOSS
    // Every later case has elements 0 and 3 enabled and a 16-cycle gap.
    begin_scenario("io_ok lost in STEADY");
    power_cycle(1'b1, 2'd3, 4'b1001, release_ns, release_edge);
    cycles(WAKE_CYCLES + 10);
    #(SETTLE_NS);
    @(posedge clk);
    #(2.0);
    lost_ns = $realtime;
    io_ok = 1'b0;
    cycles(20);
    io_ok = 1'b1;
    rise_edge = edges;
    ready_fall_check(scenario, lost_ns);
    rail_return_checks(scenario, lost_ns, rise_edge);
    others_held(scenario, -1, lost_ns);
    #(SETTLE_NS);
    settled_current_checks(scenario, 4'b1001);
    settled_checks(scenario, 1'b1, 4'b1001);
    end_scenario();

    begin_scenario("tr toggled while io_ok is low");
    @(posedge clk);
    #(2.0);
    lost_ns = $realtime;
    io_ok = 1'b0;
    cycles(5);
    start = $realtime;
    change_edge = edges;
    tr = 1'b0;
    cycles(16 + 10);
    for (int element = 0; element < ELEMENTS; element += 3) begin
      raised = find_change(ISO_TX + element, 1'b1, start);
      released = find_change(ISO_RX + element, 1'b0, start);
      detail = "an iso bit never moved";
      if (raised >= 0 && released >= 0)
        detail = $sformatf("raised %0d edges after tr, released %0d edges after that", trace_edge[raised] - change_edge,
                           trace_edge[released] - trace_edge[raised]);
      check($sformatf("%s: element %0d's iso_tx up %0d edges after tr and for 16 cycles before iso_rx falls", scenario,
                      element, TR_EDGES),
            raised >= 0 && released >= 0 && trace_edge[raised] - change_edge == TR_EDGES
            && trace_edge[released] - trace_edge[raised] == 16, detail);
    end
    io_ok = 1'b1;
    rise_edge = edges;
    ready_fall_check(scenario, lost_ns);
    rail_return_checks(scenario, lost_ns, rise_edge);
    #(SETTLE_NS);
    settled_current_checks(scenario, 4'b1001);
    settled_checks(scenario, 1'b0, 4'b1001);
    end_scenario();

    // POWER-DOWN WITH THE CLOCK STOPPED
    begin_scenario("pd with the clock stopped");
    @(negedge clk);
    clock_running = 1'b0;
    #(3.0 * PERIOD_NS);
    asserted_edge = edges;
    previous = {en, elem_on, iso_tx, iso_rx, ready};
    pd = 1'b1;
    #(1.0);
    cleared_check(scenario, asserted_edge, previous);
    #(50.0);
    pd = 1'b0;
    #(100.0);
    check({scenario, ": outputs stay cleared until the clock runs"},
          {en, elem_on, iso_tx, iso_rx, ready} === 14'd0 && edges == asserted_edge,
          $sformatf("en %b elem_on %b iso_tx %b iso_rx %b ready %b", en, elem_on, iso_tx, iso_rx, ready));
    release_ns = $realtime;
    release_edge = edges;
    clock_running = 1'b1;
    wake_checks({scenario, ", clock restarted"}, release_ns, release_edge, 4'b1001);
    end_scenario();

    $display("");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("seq4_tb finished");
    $finish;
  end

  initial begin
    #(TIME_LIMIT_NS);
    $fatal(1, "seq4_tb: time limit of %0.0f ns reached", TIME_LIMIT_NS);
  end

endmodule
