// Self-checking bench of ug_seq driving the real-number model of the macro.
`timescale 1ns / 1ps

module seq_tb;

  localparam real HALF_PERIOD_NS = 5.0;
  localparam real PERIOD_NS = 2.0 * HALF_PERIOD_NS;
  localparam real VDDIO_V = 3.3;
  localparam real SETTLE_NS = 1000.0;      // hold after ready before the final current is read
  localparam real SETTLE_TOLERANCE = 0.03;
  localparam real TIME_LIMIT_NS = 400000.0;
  localparam int  TRACE_LENGTH = 20000;
  localparam int  SYNC_EDGES = 2;          // edges that the io synchroniser adds to a wait

  // Trace columns
  localparam int PD = 0;
  localparam int RST_N = 1;
  localparam int TR = 2;
  localparam int EN = 3;
  localparam int ISO_TX = 4;
  localparam int ISO_RX = 5;
  localparam int READY = 6;
  localparam int MADE_TX = 7;
  localparam int MADE_RX = 8;
  localparam int IO_OK = 9;

  logic       clk;
  logic       rst_n;
  logic       pd;
  logic       io_ok;
  logic       tr;
  logic [1:0] gap_sel;
  logic [1:0] wake_sel;
  logic       en;
  logic       iso_tx;
  logic       iso_rx;
  logic       ready;
  real        vddio;
  real        freq_ghz;
  real        ib_tx_ma;
  real        ib_rx_ma;
  real        loss_tx_db;
  real        loss_rx_db;
  logic       made_tx;
  logic       made_rx;

  ug_seq sequencer (.*);

  // The regulator holds its own enable low while io_ok is low and restarts when it returns,
  // which the model sees as en. The bench drives io_ok itself with the rail held at VDDIO_V,
  // so the model's own io_ok, which follows the rail, is left open.
  ug_model #(.CORNER("typical"), .TEMP_C(27.0)) model (
    .pd, .en(en & io_ok), .iso_tx, .iso_rx, .vddio, .freq_ghz,
    .ib_tx_ma, .ib_rx_ma, .loss_tx_db, .loss_rx_db, .made_tx, .made_rx, .io_ok()
  );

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
  // Every change of the pins and the made flags is kept with its time and clock edge. Values are
  // read 1 ps after the change, so that outputs switched on one edge land in one entry.
  real        trace_time [0:TRACE_LENGTH-1];
  int         trace_edge [0:TRACE_LENGTH-1];
  logic [9:0] trace_value [0:TRACE_LENGTH-1];
  real        trace_ib_tx [0:TRACE_LENGTH-1];
  real        trace_ib_rx [0:TRACE_LENGTH-1];
  int         entries = 0;

  always @(pd, rst_n, io_ok, tr, en, iso_tx, iso_rx, ready, made_tx, made_rx) begin : recorder
    real changed_at;
    int  changed_edge;
    changed_at = $realtime;
    changed_edge = edges;
    #(0.001);
    if (entries == TRACE_LENGTH) $fatal(1, "seq_tb: trace full");
    trace_time[entries] = changed_at;
    trace_edge[entries] = changed_edge;
    trace_value[entries] = {io_ok, made_rx, made_tx, ready, iso_rx, iso_tx, en, tr, rst_n, pd};
    trace_ib_tx[entries] = ib_tx_ma;
    trace_ib_rx[entries] = ib_rx_ma;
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

  task automatic dump_trace(input real from_ns);
    $display("  trace from %0.3f ns:", from_ns);
    $display("  %12s %6s  pd rst_n io_ok tr en iso_tx iso_rx ready made_tx made_rx  ib_tx_ma ib_rx_ma", "time_ns", "edge");
    for (int i = 0; i < entries; i++)
      if (trace_time[i] >= from_ns)
        $display("  %12.3f %6d  %b  %b     %b     %b  %b  %b      %b      %b     %b       %b        %8.5f %8.5f",
                 trace_time[i], trace_edge[i], trace_value[i][PD], trace_value[i][RST_N], trace_value[i][IO_OK], trace_value[i][TR],
                 trace_value[i][EN], trace_value[i][ISO_TX], trace_value[i][ISO_RX], trace_value[i][READY],
                 trace_value[i][MADE_TX], trace_value[i][MADE_RX], trace_ib_tx[i], trace_ib_rx[i]);
  endtask

  // CHECKS
  string scenario;
  real   scenario_start;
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
  // Both paths made counts from the first rise of ready after a wake-up until en or io_ok falls,
  // because neither pair carries current before the wake-up, after power-down or without the rail.
  bit    armed;
  string both_made_fault;
  string ready_fault;
  logic  tr_last;
  logic  tr_before;
  int    tr_change_edge;

  initial begin
    armed = 1'b0;
    tr_change_edge = -100;
  end

  always @(tr) begin
    tr_before = tr_last;
    tr_last = tr;
    tr_change_edge = edges;
  end

  always @(negedge en or posedge pd or negedge rst_n or negedge io_ok) armed = 1'b0;

  always @(made_tx, made_rx)
    if (armed && made_tx === 1'b1 && made_rx === 1'b1 && both_made_fault == "")
      both_made_fault = $sformatf("both paths made at %0.3f ns (ib_tx %0.4f mA, ib_rx %0.4f mA)",
                                  $realtime, ib_tx_ma, ib_rx_ma);

  // tr reaches the state machine on the third edge after it changes, so a change in the last two
  // cycles is not yet expected to show.
  always @(posedge ready) begin : ready_rise
    logic selected;
    logic routed;
    armed = 1'b1;
    selected = (edges - tr_change_edge >= 3) ? tr : tr_before;
    routed = selected ? (made_tx === 1'b1 && made_rx === 1'b0) : (made_rx === 1'b1 && made_tx === 1'b0);
    if (!routed && ready_fault == "")
      ready_fault = $sformatf("ready rose at %0.3f ns (edge %0d) with made_tx %b and made_rx %b while tr selects %s since edge %0d",
                              $realtime, edges, made_tx, made_rx, selected ? "TX" : "RX", tr_change_edge);
  end

  task automatic begin_scenario(input string name);
    scenario = name;
    scenario_start = $realtime;
    scenario_failed = 1'b0;
    both_made_fault = "";
    ready_fault = "";
    $display("");
    $display("%s (from %0.3f ns)", name, $realtime);
  endtask

  task automatic end_scenario;
    check({scenario, ": paths never both made"}, both_made_fault == "", both_made_fault);
    check({scenario, ": ready only with the path that tr selects made"}, ready_fault == "", ready_fault);
    if (scenario_failed) dump_trace(scenario_start);
  endtask

  // STEPS
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // Power-down with new static pins, released on a falling clock edge
  task automatic power_cycle(input logic route_tx, input logic [1:0] gap, input logic [1:0] wake,
                             output real release_ns, output int release_edge);
    @(negedge clk);
    pd = 1'b1;
    cycles(4);
    tr = route_tx;
    gap_sel = gap;
    wake_sel = wake;
    cycles(4);
    pd = 1'b0;
    release_ns = $realtime;
    release_edge = edges;
  endtask

  // Wake-up from a release of rst_n or pd
  task automatic wake_checks(input string label, input real release_ns, input int release_edge, input int wait_cycles);
    logic  route_tx;
    int    enable;
    int    isolate;
    int    ready_rise;
    real   final_ma;
    real   ready_ma;
    string name;
    string detail;
    route_tx = tr;
    cycles(wait_cycles + 10);
    #(SETTLE_NS);
    final_ma = route_tx ? ib_rx_ma : ib_tx_ma;

    enable = find_change(EN, 1'b1, release_ns);
    detail = "en never rose";
    if (enable >= 0) detail = $sformatf("en rose %0d edges after the release", trace_edge[enable] - release_edge);
    check({label, ": en on the third edge after the release"}, enable >= 0 && trace_edge[enable] - release_edge == 3, detail);

    // The branch that is not routed is isolated on the enable edge
    isolate = find_change(route_tx ? ISO_RX : ISO_TX, 1'b1, release_ns);
    name = $sformatf("%s: en and %s on one edge, %s low", label, route_tx ? "iso_rx" : "iso_tx", route_tx ? "iso_tx" : "iso_rx");
    detail = "en or the iso bit never rose";
    if (enable >= 0 && isolate >= 0)
      detail = $sformatf("en rose at %0.3f ns, the iso bit at %0.3f ns", trace_time[enable], trace_time[isolate]);
    check(name, enable >= 0 && isolate == enable && count_changes(route_tx ? ISO_TX : ISO_RX, 1'b1, release_ns, $realtime) == 0,
          detail);

    ready_rise = find_change(READY, 1'b1, release_ns);
    detail = "en or ready never rose";
    if (enable >= 0 && ready_rise >= 0)
      detail = $sformatf("ready rose %0d cycles after en", trace_edge[ready_rise] - trace_edge[enable]);
    check($sformatf("%s: ready %0d cycles after en", label, wait_cycles),
          enable >= 0 && ready_rise >= 0 && trace_edge[ready_rise] - trace_edge[enable] == wait_cycles, detail);

    ready_ma = 0.0;
    detail = "ready never rose";
    if (ready_rise >= 0) begin
      ready_ma = route_tx ? trace_ib_rx[ready_rise] : trace_ib_tx[ready_rise];
      detail = $sformatf("%0.5f mA at ready against %0.5f mA final", ready_ma, final_ma);
    end
    check({label, ": base current within 3% of its final value when ready rises"},
          ready_rise >= 0 && final_ma > 0.0 && ready_ma >= (1.0 - SETTLE_TOLERANCE) * final_ma
          && ready_ma <= (1.0 + SETTLE_TOLERANCE) * final_ma, detail);
  endtask

  // One toggle, checked on the pins after it has run out
  task automatic toggle_checks(input string label, input logic route_tx, input int gap_cycles);
    real   start;
    int    outgoing;
    int    incoming;
    int    raised;
    int    released;
    int    ready_fall;
    int    ready_rise;
    string detail;
    @(negedge clk);
    start = $realtime;
    tr = route_tx;
    cycles(gap_cycles + 20);

    // The branch that was passing is isolated first, then the new one is released
    outgoing = route_tx ? ISO_RX : ISO_TX;
    incoming = route_tx ? ISO_TX : ISO_RX;
    raised = find_change(outgoing, 1'b1, start);
    released = find_change(incoming, 1'b0, start);
    detail = "an iso bit never moved";
    if (raised >= 0 && released >= 0)
      detail = $sformatf("raised on edge %0d, released on edge %0d", trace_edge[raised], trace_edge[released]);
    check($sformatf("%s: %s up for %0d cycles before %s falls", label, route_tx ? "iso_rx" : "iso_tx", gap_cycles,
                    route_tx ? "iso_tx" : "iso_rx"),
          raised >= 0 && released >= 0 && trace_edge[released] - trace_edge[raised] == gap_cycles
          && count_changes(outgoing, 1'b0, start, $realtime) == 0 && count_changes(incoming, 1'b0, start, $realtime) == 1,
          detail);

    ready_fall = find_change(READY, 1'b0, start);
    ready_rise = find_change(READY, 1'b1, start);
    detail = "ready or the iso bits never moved";
    if (ready_fall >= 0 && ready_rise >= 0 && released >= 0)
      detail = $sformatf("ready fell on edge %0d and rose on edge %0d", trace_edge[ready_fall], trace_edge[ready_rise]);
    check({label, ": ready low through the gap and up two cycles after the release"},
          raised >= 0 && released >= 0 && ready_fall >= 0 && ready_rise >= 0
          && trace_time[ready_fall] <= trace_time[raised] && trace_edge[ready_rise] - trace_edge[released] == 2
          && count_changes(READY, 1'b1, start, $realtime) == 1,
          detail);
  endtask

  task automatic settled_checks(input string label, input logic route_tx);
    check({label, ": final state matches tr"},
          tr === route_tx && en === 1'b1 && ready === 1'b1 && iso_tx === !route_tx && iso_rx === route_tx
          && made_tx === route_tx && made_rx === !route_tx,
          $sformatf("tr %b en %b iso_tx %b iso_rx %b ready %b made_tx %b made_rx %b",
                    tr, en, iso_tx, iso_rx, ready, made_tx, made_rx));
  endtask

  // pd from a routed state, with en, ready and one iso bit high before it
  task automatic cleared_check(input string label, input int edge_at_assert, input logic [3:0] routed);
    check({label, ": en, iso_tx, iso_rx and ready cleared before the next edge"},
          routed[3] === 1'b1 && routed[0] === 1'b1 && (routed[2] ^ routed[1]) === 1'b1
          && en === 1'b0 && iso_tx === 1'b0 && iso_rx === 1'b0 && ready === 1'b0 && edges == edge_at_assert,
          $sformatf("en %b iso_tx %b iso_rx %b ready %b before pd, en %b iso_tx %b iso_rx %b ready %b %0d edges after",
                    routed[3], routed[2], routed[1], routed[0], en, iso_tx, iso_rx, ready, edges - edge_at_assert));
  endtask

  // Ready once after a rail loss, exactly a number of edges after a reference edge. The final
  // current is read the settling time after the expected rise.
  task automatic ready_checks(input string label, input real from_ns, input int reference_edge, input int wait_edges,
                              input string reference, output int ready_rise);
    logic  route_tx;
    real   final_ma;
    real   ready_ma;
    string detail;
    route_tx = tr;
    while (edges < reference_edge + wait_edges + 10) cycles(1);
    #(SETTLE_NS);
    final_ma = route_tx ? ib_rx_ma : ib_tx_ma;

    ready_rise = find_change(READY, 1'b1, from_ns);
    detail = "ready never rose";
    if (ready_rise >= 0)
      detail = $sformatf("ready rose %0d edges after %s and %0d times in all", trace_edge[ready_rise] - reference_edge,
                         reference, count_changes(READY, 1'b1, from_ns, $realtime));
    check($sformatf("%s: ready once, %0d edges after %s", label, wait_edges, reference),
          ready_rise >= 0 && trace_edge[ready_rise] - reference_edge == wait_edges
          && count_changes(READY, 1'b1, from_ns, $realtime) == 1, detail);

    ready_ma = 0.0;
    detail = "ready never rose";
    if (ready_rise >= 0) begin
      ready_ma = route_tx ? trace_ib_rx[ready_rise] : trace_ib_tx[ready_rise];
      detail = $sformatf("%0.5f mA at ready against %0.5f mA final", ready_ma, final_ma);
    end
    check({label, ": base current within 3% of its final value when ready rises"},
          ready_rise >= 0 && final_ma > 0.0 && ready_ma >= (1.0 - SETTLE_TOLERANCE) * final_ma
          && ready_ma <= (1.0 + SETTLE_TOLERANCE) * final_ma, detail);
  endtask

  task automatic ready_fall_check(input string label, input real lost_ns);
    int    ready_fall;
    string detail;
    ready_fall = find_change(READY, 1'b0, lost_ns);
    detail = "ready never fell";
    if (ready_fall >= 0) detail = $sformatf("ready fell %0.3f ns after io_ok", trace_time[ready_fall] - lost_ns);
    check({label, ": ready low within 1 ns of io_ok"},
          ready_fall >= 0 && trace_time[ready_fall] - lost_ns <= 1.0, detail);
  endtask

  // en high throughout, and the iso bits either held or moved only by toggles
  task automatic held_checks(input string label, input real from_ns, input bit iso_held);
    check({label, ": en stays high"}, count_changes(EN, 1'b0, from_ns, $realtime) == 0 && en === 1'b1,
          $sformatf("en fell %0d times", count_changes(EN, 1'b0, from_ns, $realtime)));
    if (iso_held)
      check({label, ": iso bits unchanged"},
            count_changes(ISO_TX, 1'b0, from_ns, $realtime) + count_changes(ISO_TX, 1'b1, from_ns, $realtime)
            + count_changes(ISO_RX, 1'b0, from_ns, $realtime) + count_changes(ISO_RX, 1'b1, from_ns, $realtime) == 0,
            $sformatf("iso_tx moved %0d times, iso_rx %0d times",
                      count_changes(ISO_TX, 1'b0, from_ns, $realtime) + count_changes(ISO_TX, 1'b1, from_ns, $realtime),
                      count_changes(ISO_RX, 1'b0, from_ns, $realtime) + count_changes(ISO_RX, 1'b1, from_ns, $realtime)));
  endtask

  // Break-before-make of one toggle on the pins, between a tr change and a later time
  // Starts a toggle to route_tx and drops io_ok three cycles into its gap
  task automatic lose_in_gap(input logic route_tx, output real start, output int change_edge, output real lost_ns);
    @(negedge clk);
    start = $realtime;
    change_edge = edges;
    tr = route_tx;
    for (int wait_count = 0; wait_count < 10 && (route_tx ? iso_tx : iso_rx) !== 1'b1; wait_count++) cycles(1);
    cycles(3);
    #(2.0);
    lost_ns = $realtime;
    io_ok = 1'b0;
  endtask

  task automatic gap_checks(input string label, input real from_ns, input int change_edge, input real to_ns,
                            input logic route_tx, input int gap_cycles, input bit at_once, output int released);
    int    outgoing;
    int    incoming;
    int    raised;
    string detail;
    outgoing = route_tx ? ISO_RX : ISO_TX;
    incoming = route_tx ? ISO_TX : ISO_RX;
    raised = find_change(outgoing, 1'b1, from_ns);
    released = find_change(incoming, 1'b0, from_ns);
    if (raised >= 0 && trace_time[raised] > to_ns) raised = -1;
    if (released >= 0 && trace_time[released] > to_ns) released = -1;
    detail = "an iso bit never moved";
    if (raised >= 0 && released >= 0)
      detail = $sformatf("raised %0d edges after tr, released %0d edges after that", trace_edge[raised] - change_edge,
                         trace_edge[released] - trace_edge[raised]);
    check($sformatf("%s: %s up for %0d cycles before %s falls", label, route_tx ? "iso_rx" : "iso_tx", gap_cycles,
                    route_tx ? "iso_tx" : "iso_rx"),
          raised >= 0 && released >= 0 && trace_edge[released] - trace_edge[raised] == gap_cycles
          && count_changes(outgoing, 1'b0, from_ns, to_ns) == 0 && count_changes(incoming, 1'b0, from_ns, to_ns) == 1
          && (!at_once || trace_edge[raised] - change_edge == 3),
          detail);
  endtask

  // SCENARIOS
  initial begin : run
    real   release_ns;
    int    release_edge;
    int    asserted_edge;
    int    raised;
    int    released;
    int    enable;
    int    gap_cycles;
    int    wake_cycles;
    logic [3:0] routed;
    string label;
    string detail;
    real   lost_ns;
    real   start;
    int    rise_edge;
    int    change_edge;
    int    ready_rise;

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

    // POWER-ON RESET RELEASE
    begin_scenario("power-on wake-up");
    cycles(5);
    rst_n = 1'b1;
    wake_checks(scenario, $realtime, edges, 64);
    end_scenario();

    // WAKE SETTINGS
    for (int setting = 0; setting < 4; setting++) begin
      wake_cycles = 64 << setting;
      begin_scenario($sformatf("wake_sel=%0d (%0d cycles)", setting, wake_cycles));
      power_cycle(setting[0], 2'd0, setting[1:0], release_ns, release_edge);
      wake_checks(scenario, release_ns, release_edge, wake_cycles);
      end_scenario();
    end

    // BREAK-BEFORE-MAKE
    for (int setting = 0; setting < 4; setting++) begin
      gap_cycles = 2 << setting;
      label = $sformatf("bbm gap_sel=%0d (%0d cycles)", setting, gap_cycles);
      begin_scenario({label, " TX to RX"});
      power_cycle(1'b1, setting[1:0], 2'd0, release_ns, release_edge);
      cycles(80);
      toggle_checks(scenario, 1'b0, gap_cycles);
      end_scenario();

      begin_scenario({label, " RX to TX"});
      toggle_checks(scenario, 1'b1, gap_cycles);
      end_scenario();
    end

    // POWER-DOWN FROM A SETTLED STATE
    // pd is asserted 2 ns after a rising edge, so the outputs must clear with no edge.
    begin_scenario("pd from settled TX");
    @(posedge clk);
    #(2.0);
    asserted_edge = edges;
    routed = {en, iso_tx, iso_rx, ready};
    pd = 1'b1;
    #(1.0);
    cleared_check(scenario, asserted_edge, routed);
    cycles(10);
    tr = 1'b0;
    cycles(10);
    pd = 1'b0;
    wake_checks({scenario, ", release"}, $realtime, edges, 64);
    end_scenario();

    // SHORT PD PULSE
    begin_scenario("pd pulse of 3 ns");
    @(posedge clk);
    #(3.0);
    asserted_edge = edges;
    routed = {en, iso_tx, iso_rx, ready};
    pd = 1'b1;
    #(1.0);
    cleared_check(scenario, asserted_edge, routed);
    #(2.0);
    pd = 1'b0;
    release_ns = $realtime;
    release_edge = edges;
    check({scenario, ": no edge inside the pulse"}, release_edge == asserted_edge, "the pulse spanned a clock edge");
    wake_checks(scenario, release_ns, release_edge, 64);
    end_scenario();

    // PD WITH THE CLOCK STOPPED
    begin_scenario("pd with the clock stopped");
    @(negedge clk);
    clock_running = 1'b0;
    #(3.0 * PERIOD_NS);
    asserted_edge = edges;
    routed = {en, iso_tx, iso_rx, ready};
    pd = 1'b1;
    #(1.0);
    cleared_check(scenario, asserted_edge, routed);
    #(50.0);
    pd = 1'b0;
    #(100.0);
    check({scenario, ": outputs stay cleared until the clock runs"},
          en === 1'b0 && iso_tx === 1'b0 && iso_rx === 1'b0 && ready === 1'b0 && edges == asserted_edge,
          $sformatf("en %b iso_tx %b iso_rx %b ready %b", en, iso_tx, iso_rx, ready));
    release_ns = $realtime;
    release_edge = edges;
    clock_running = 1'b1;
    wake_checks({scenario, ", clock restarted"}, release_ns, release_edge, 64);
    end_scenario();

    // TR DURING THE WAKE-UP WAIT
    // TX is selected at the release and RX about twenty cycles after en.
    begin_scenario("tr during the wake-up wait");
    power_cycle(1'b1, 2'd1, 2'd0, release_ns, release_edge);
    cycles(25);
    enable = find_change(EN, 1'b1, release_ns);
    tr = 1'b0;
    cycles(100);
    raised = find_change(ISO_TX, 1'b1, release_ns);
    released = find_change(ISO_RX, 1'b0, release_ns);
    detail = "en or iso_tx never rose";
    if (enable >= 0 && raised >= 0) detail = $sformatf("iso_tx rose %0d edges after en", trace_edge[raised] - trace_edge[enable]);
    check({scenario, ": change taken once the wait ends"},
          enable >= 0 && raised >= 0 && trace_edge[raised] - trace_edge[enable] >= 64
          && trace_edge[raised] - trace_edge[enable] <= 66, detail);
    detail = "an iso bit never moved";
    if (raised >= 0 && released >= 0)
      detail = $sformatf("raised on edge %0d, released on edge %0d", trace_edge[raised], trace_edge[released]);
    check({scenario, ": iso_tx up for 4 cycles before iso_rx falls"},
          raised >= 0 && released >= 0 && trace_edge[released] - trace_edge[raised] == 4, detail);
    settled_checks(scenario, 1'b0);
    end_scenario();

    // TR DURING A GAP
    // A toggle to RX is taken back to TX five cycles into its 16-cycle gap.
    begin_scenario("tr during a gap");
    power_cycle(1'b1, 2'd3, 2'd0, release_ns, release_edge);
    cycles(80);
    @(negedge clk);
    release_ns = $realtime;
    tr = 1'b0;
    for (int wait_count = 0; wait_count < 10 && iso_tx !== 1'b1; wait_count++) cycles(1);
    cycles(5);
    tr = 1'b1;
    cycles(80);
    raised = find_change(ISO_TX, 1'b1, release_ns);
    released = find_change(ISO_RX, 1'b0, release_ns);
    detail = "an iso bit never moved";
    if (raised >= 0 && released >= 0)
      detail = $sformatf("raised on edge %0d, released on edge %0d", trace_edge[raised], trace_edge[released]);
    check({scenario, ": running gap of 16 cycles ends"},
          raised >= 0 && released >= 0 && trace_edge[released] - trace_edge[raised] == 16, detail);
    if (released >= 0) begin
      raised = find_change(ISO_RX, 1'b1, trace_time[released] + 0.5);
      released = find_change(ISO_TX, 1'b0, trace_time[released] + 0.5);
    end
    detail = "the change back was never taken";
    if (raised >= 0 && released >= 0)
      detail = $sformatf("raised on edge %0d, released on edge %0d", trace_edge[raised], trace_edge[released]);
    check({scenario, ": change back taken with a 16-cycle gap"},
          raised >= 0 && released >= 0 && trace_edge[released] - trace_edge[raised] == 16, detail);
    settled_checks(scenario, 1'b1);
    end_scenario();

    // IO_OK LATE AT WAKE-UP
    // The rail returns long after en, and every later case keeps these settings.
    wake_cycles = 128;
    gap_cycles = 16;
    begin_scenario("io_ok late at wake-up");
    @(negedge clk);
    pd = 1'b1;
    io_ok = 1'b0;
    cycles(4);
    tr = 1'b1;
    gap_sel = 2'd3;
    wake_sel = 2'd1;
    cycles(4);
    pd = 1'b0;
    release_ns = $realtime;
    release_edge = edges;
    cycles(wake_cycles + 50);
    io_ok = 1'b1;
    rise_edge = edges;
    enable = find_change(EN, 1'b1, release_ns);
    raised = find_change(ISO_RX, 1'b1, release_ns);
    detail = "en or iso_rx never rose";
    if (enable >= 0 && raised >= 0)
      detail = $sformatf("en rose %0d edges after the release, iso_rx %0d", trace_edge[enable] - release_edge,
                         trace_edge[raised] - release_edge);
    check({scenario, ": en and iso_rx on the third edge after the release, iso_tx low"},
          enable >= 0 && raised == enable && trace_edge[enable] - release_edge == 3
          && count_changes(ISO_TX, 1'b1, release_ns, $realtime) == 0, detail);
    ready_checks(scenario, release_ns, rise_edge, wake_cycles + SYNC_EDGES, "io_ok rises", ready_rise);
    end_scenario();

    // IO_OK LOST IN STEADY
    begin_scenario("io_ok lost in STEADY");
    @(posedge clk);
    #(2.0);
    lost_ns = $realtime;
    io_ok = 1'b0;
    cycles(20);
    io_ok = 1'b1;
    rise_edge = edges;
    ready_fall_check(scenario, lost_ns);
    ready_checks(scenario, lost_ns, rise_edge, wake_cycles + SYNC_EDGES, "io_ok returns", ready_rise);
    held_checks(scenario, lost_ns, 1'b1);
    settled_checks(scenario, 1'b1);
    end_scenario();

    // IO_OK GLITCH
    // Low for 3 ns between two edges, which the synchroniser alone would miss
    begin_scenario("io_ok glitch of 3 ns");
    @(posedge clk);
    #(3.0);
    lost_ns = $realtime;
    asserted_edge = edges;
    io_ok = 1'b0;
    #(3.0);
    io_ok = 1'b1;
    rise_edge = edges;
    check({scenario, ": no edge inside the glitch"}, rise_edge == asserted_edge, "the glitch spanned a clock edge");
    ready_fall_check(scenario, lost_ns);
    ready_checks(scenario, lost_ns, rise_edge, wake_cycles + SYNC_EDGES, "io_ok returns", ready_rise);
    held_checks(scenario, lost_ns, 1'b1);
    settled_checks(scenario, 1'b1);
    end_scenario();

    // IO_OK LOST AND BACK WITHIN A GAP
    // The gap runs out, and the whole wait follows it because the regulator restarted meanwhile.
    begin_scenario("io_ok lost and back within a gap");
    lose_in_gap(1'b0, start, change_edge, lost_ns);
    cycles(5);
    io_ok = 1'b1;
    rise_edge = edges;
    cycles(gap_cycles);
    gap_checks(scenario, start, change_edge, $realtime, 1'b0, gap_cycles, 1'b1, released);
    if (released >= 0) begin
      ready_checks(scenario, start, trace_edge[released], wake_cycles, "the release", ready_rise);
      detail = "ready never rose";
      if (ready_rise >= 0) detail = $sformatf("ready rose %0d edges after io_ok returned", trace_edge[ready_rise] - rise_edge);
      check({scenario, ": ready not before the whole wait after io_ok returns"},
            ready_rise >= 0 && trace_edge[ready_rise] - rise_edge >= wake_cycles + SYNC_EDGES, detail);
    end else begin
      check({scenario, ": ready after the release"}, 1'b0, "iso_tx was never released");
    end
    held_checks(scenario, start, 1'b0);
    settled_checks(scenario, 1'b0);
    end_scenario();

    // IO_OK LOST DURING A GAP UNTIL AFTER IT
    begin_scenario("io_ok lost during a gap until after it");
    lose_in_gap(1'b1, start, change_edge, lost_ns);
    cycles(gap_cycles + 20);
    io_ok = 1'b1;
    rise_edge = edges;
    gap_checks(scenario, start, change_edge, $realtime, 1'b1, gap_cycles, 1'b1, released);
    ready_checks(scenario, start, rise_edge, wake_cycles + SYNC_EDGES, "io_ok returns", ready_rise);
    held_checks(scenario, start, 1'b0);
    settled_checks(scenario, 1'b1);
    end_scenario();

    // TR TOGGLED WHILE IO_OK IS LOW
    // Both toggles are taken at once, each with its whole gap.
    begin_scenario("tr toggled while io_ok is low");
    @(posedge clk);
    #(2.0);
    lost_ns = $realtime;
    io_ok = 1'b0;
    cycles(5);
    start = $realtime;
    change_edge = edges;
    tr = 1'b0;
    cycles(gap_cycles + 20);
    gap_checks({scenario, ", TX to RX"}, start, change_edge, $realtime, 1'b0, gap_cycles, 1'b1, released);
    start = $realtime;
    change_edge = edges;
    tr = 1'b1;
    cycles(gap_cycles + 20);
    gap_checks({scenario, ", RX to TX"}, start, change_edge, $realtime, 1'b1, gap_cycles, 1'b1, released);
    io_ok = 1'b1;
    rise_edge = edges;
    ready_fall_check(scenario, lost_ns);
    ready_checks(scenario, lost_ns, rise_edge, wake_cycles + SYNC_EDGES, "io_ok returns", ready_rise);
    held_checks(scenario, lost_ns, 1'b0);
    settled_checks(scenario, 1'b1);
    end_scenario();

    $display("");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("seq_tb finished");
    $finish;
  end

  initial begin
    #(TIME_LIMIT_NS);
    $fatal(1, "seq_tb: time limit of %0.0f ns reached", TIME_LIMIT_NS);
  end

endmodule
