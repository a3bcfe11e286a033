`timescale 1ns / 1ps

// Self-checking testbench of the sequencer. It drives only the ports, so the same cases run on the
// RTL and, with GATE_LEVEL defined, on the flow's netlist at the product parameters.
module trimseq_bench;

`ifdef GATE_LEVEL
  localparam int DWELL = 126;
  localparam int READY_COUNT = 32;
`else
  parameter int DWELL = 126;
  parameter int READY_COUNT = 32;
`endif

  // a slow clock, so that the unit-delay cell models settle well inside half a period
  localparam real PERIOD_NS = 50.0;
  localparam int  SYNC_CLOCKS = 2;
  localparam int  TRIANGLE = 32 * DWELL;
  localparam int  MESSAGES = 30;
  localparam real RESET_NS = 6.0;

  logic        CLKDIV, EN, NOCLK;
  logic [3:0]  FTRIM;
  logic [1:0]  SSC;
  logic [29:0] T;
  logic        READY;

`ifdef GATE_LEVEL
  trimseq dut (
`else
  trimseq #(.DWELL(DWELL), .READY_COUNT(READY_COUNT)) dut (
`endif
    .CLKDIV(CLKDIV), .EN(EN), .NOCLK(NOCLK), .FTRIM(FTRIM), .SSC(SSC), .T(T), .READY(READY)
  );

  int checks, failures;

  function automatic void check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= MESSAGES) $display("FAIL at %0t ns: %s", $time, what);
    end
  endfunction

  // fine code of a thermometer word, -1 if the word is not one
  function automatic int code_of(logic [29:0] word);
    int n;
    if ($isunknown(word)) return -1;
    n = 0;
    while (n < 30 && word[n]) n++;
    for (int k = n; k < 30; k++) if (word[k]) return -1;
    return n;
  endfunction

  // clock, stopped low on request
  bit  running;
  real last_edge;

  initial begin
    CLKDIV = 0;
    running = 0;
    last_edge = 0;
  end

  always begin
    #(PERIOD_NS / 2);
    if (running) CLKDIV = !CLKDIV;
  end

  always @(posedge CLKDIV) last_edge = $realtime;

  // every clock: a thermometer word, at most one bit changed, no change away from an edge
  logic [29:0] t_last;
  bit          cleared, watching;
  int          edges;

  wire clear = !EN || NOCLK;

  always @(posedge clear) cleared = 1;

  always @(negedge CLKDIV) begin
    edges++;
    if (watching) begin
      check(code_of(T) >= 0, $sformatf("T = %b is not a thermometer word", T));
      check(!$isunknown(READY), "READY unknown");
      if (!cleared) check($countones(T ^ t_last) <= 1, $sformatf("T changed %0d bits on one edge", $countones(T ^ t_last)));
    end
    cleared = clear;
    t_last = T;
  end

  always @(T)
    if (watching && !clear && !cleared && $realtime - last_edge > PERIOD_NS / 2)
      check(0, "T changed away from a clock edge");

  task automatic clocks(int n);
    repeat (n) @(negedge CLKDIV);
  endtask

  task automatic start_clock();
    #(0.37 * PERIOD_NS);
    running = 1;
  endtask

  task automatic stop_clock();
    @(negedge CLKDIV);
    running = 0;
    #(PERIOD_NS);
  endtask

  // clocks until the code equals value, or -1 after limit clocks
  task automatic wait_code(int value, int limit, output int waited);
    waited = -1;
    for (int k = 0; k < limit; k++) begin
      if (code_of(T) == value) begin
        waited = k;
        return;
      end
      @(negedge CLKDIV);
    end
  endtask

  // reset released at an arbitrary phase: READY must rise on the 2 + READY_COUNT'th edge after it
  task automatic check_release(string source);
    int count;
    count = 0;
    @(negedge CLKDIV);
    #(0.21 * PERIOD_NS);
    if (source == "EN") EN = 1;
    else NOCLK = 0;
    while (!READY && count < SYNC_CLOCKS + READY_COUNT + 10) begin
      @(posedge CLKDIV);
      count++;
      #(PERIOD_NS / 4);
    end
    check(count == SYNC_CLOCKS + READY_COUNT,
          $sformatf("READY rose %0d edges after %s released the reset, not %0d", count, source, SYNC_CLOCKS + READY_COUNT));
  endtask

  // the reset output state, read a few cell delays after a source asserts it
  task automatic check_reset_state(string source);
    #(RESET_NS);
    check(!$isunknown(T) && !$isunknown(READY), $sformatf("unknown output in reset from %s", source));
    check(T == '0, $sformatf("T = %b in reset from %s", T, source));
    check(READY === 1'b0, $sformatf("READY = %b in reset from %s", READY, source));
  endtask

  // one triangle period from one rise off the bottom to the next: bounds, equal dwell and length
  task automatic check_triangle(int ftrim, int depth, string what);
    int histogram[31];
    int code, previous, length, waited, limit, bottom;
    limit = 3 * TRIANGLE;
    for (int k = 0; k < 31; k++) histogram[k] = 0;

    // find the bottom, then the rise off it after at least two clocks there, so that a slew ramp
    // passing through the bottom does not start the period
    wait_code(ftrim, limit, waited);
    check(waited >= 0, $sformatf("%s: the code never reached FTRIM %0d", what, ftrim));
    if (waited < 0) return;
    bottom = 0;
    waited = 0;
    while (!(bottom >= 2 && code_of(T) == ftrim + 1) && waited < limit) begin
      bottom = (code_of(T) == ftrim) ? bottom + 1 : 0;
      @(negedge CLKDIV);
      waited++;
    end
    check(waited < limit, $sformatf("%s: the code never rose off the bottom", what));
    if (waited >= limit) return;

    // one period
    length = 0;
    previous = ftrim + 1;
    do begin
      code = code_of(T);
      if (code >= 0) histogram[code]++;
      previous = code;
      @(negedge CLKDIV);
      length++;
    end while (!(previous == ftrim && code_of(T) == ftrim + 1) && length < limit);

    check(length <= TRIANGLE + depth + 1 && length >= TRIANGLE - depth - 1,
          $sformatf("%s: period %0d clocks, not within %0d of %0d", what, length, depth + 1, TRIANGLE));
    for (int k = 0; k < 31; k++)
      if (k < ftrim || k > ftrim + depth) check(histogram[k] == 0, $sformatf("%s: code %0d outside the triangle for %0d clocks", what, k, histogram[k]));
      else check(histogram[k] == length / (depth + 1) && length % (depth + 1) == 0,
                 $sformatf("%s: code %0d dwells %0d of %0d clocks", what, k, histogram[k], length));
  endtask

  // code held at one value
  task automatic check_static(int value, int clocks_held, string what);
    int waited;
    wait_code(value, 40, waited);
    check(waited >= 0, $sformatf("%s: the code %0d never reached %0d", what, code_of(T), value));
    repeat (clocks_held) begin
      @(negedge CLKDIV);
      if (code_of(T) != value) begin
        check(0, $sformatf("%s: the code left %0d for %0d", what, value, code_of(T)));
        return;
      end
    end
    check(1, what);
  endtask

  // a word written bit by bit, the bits a few ns apart and at no fixed phase of the clock
  task automatic write_ftrim(logic [3:0] word);
    for (int k = 0; k < 4; k++)
      if (FTRIM[k] != word[k]) begin
        #(0.13 * PERIOD_NS);
        FTRIM[k] = word[k];
      end
  endtask

  task automatic write_ssc(logic [1:0] word);
    for (int k = 0; k < 2; k++)
      if (SSC[k] != word[k]) begin
        #(0.11 * PERIOD_NS);
        SSC[k] = word[k];
      end
  endtask

  // the code stays within [low, high] for n clocks
  task automatic check_range(int low, int high, int n, string what);
    int worst_low, worst_high, code;
    worst_low = 31;
    worst_high = -1;
    repeat (n) begin
      @(negedge CLKDIV);
      code = code_of(T);
      if (code < worst_low) worst_low = code;
      if (code > worst_high) worst_high = code;
    end
    check(worst_low >= low && worst_high <= high,
          $sformatf("%s: code between %0d and %0d, outside %0d to %0d", what, worst_low, worst_high, low, high));
  endtask

  initial begin
    int waited;
    checks = 0;
    failures = 0;
    watching = 0;
    edges = 0;

    // power-up with the clock stopped: EN low holds the reset
    EN = 0;
    NOCLK = 0;
    FTRIM = 4'd0;
    SSC = 2'd0;
    #(3 * PERIOD_NS);
    check_reset_state("EN, clock stopped");

    // release by EN
    start_clock();
    clocks(3);
    check(T == '0 && READY == 0, "reset held through clocks while EN is low");
    watching = 1;
    check_release("EN");
    check_static(0, 20, "FTRIM 0, SSC 0 after release");

    // NOCLK with the clock stopped
    FTRIM = 4'd9;
    check_static(9, 5, "static trim 9");
    stop_clock();
    NOCLK = 1;
    check_reset_state("NOCLK, clock stopped");
    #(4 * PERIOD_NS);
    check_reset_state("NOCLK, held with the clock stopped");
    start_clock();
    clocks(5);
    check(T == '0 && READY == 0, "reset held through clocks while NOCLK is high");
    check_release("NOCLK");

    // EN with the clock stopped
    check_static(9, 5, "static trim 9 after NOCLK");
    stop_clock();
    EN = 0;
    check_reset_state("EN low, clock stopped");
    start_clock();
    check_release("EN");

    // every static trim, one unit a clock on the way
    for (int f = 0; f < 16; f++) begin
      write_ftrim(4'(f));
      check_static(f, 30, $sformatf("static trim %0d", f));
    end
    for (int f = 14; f >= 0; f -= 3) begin
      write_ftrim(4'(f));
      check_static(f, 10, $sformatf("static trim %0d, stepping down", f));
    end

    // triangle bounds, dwell and period at every depth, at both ends of the trim
    for (int s = 1; s < 4; s++)
      for (int f = 0; f < 16; f += 15) begin
        int depth;
        depth = (s == 1) ? 4 : (s == 2) ? 8 : 15;
        write_ssc(2'd0);
        write_ftrim(4'(f));
        check_static(f, 10, $sformatf("SSC 0 before depth %0d at FTRIM %0d", depth, f));
        write_ssc(2'(s));
        check_triangle(f, depth, $sformatf("SSC %0d, FTRIM %0d", s, f));
        check_triangle(f, depth, $sformatf("SSC %0d, FTRIM %0d, second period", s, f));
      end
    check(READY == 1, "READY held through the trim and depth changes");

    // a carry of FTRIM from 7 to 8 mid-triangle, bits written one at a time
    write_ssc(2'd0);
    write_ftrim(4'd7);
    check_static(7, 10, "FTRIM 7 before the carry");
    write_ssc(2'd3);
    clocks(TRIANGLE / 4 + 3);
    FTRIM[0] = 0;
    #(0.3 * PERIOD_NS) FTRIM[1] = 0;
    #(0.4 * PERIOD_NS) FTRIM[2] = 0;
    #(0.5 * PERIOD_NS) FTRIM[3] = 1;
    check_range(7, 23, 200, "carry 7 to 8 mid-triangle");
    check_triangle(8, 15, "after the carry to 8");

    // the depth lowered and raised mid-triangle: single-unit ramps, then the new bounds
    wait_code(8 + 12, 2 * TRIANGLE, waited);
    check(waited >= 0, "code 20 reached before SSC is lowered");
    write_ssc(2'd1);
    wait_code(8 + 4, 4 + 12 + 4, waited);
    check(waited >= 0, "the code ramps to the new top within a clock a unit after SSC 3 to 1");
    check_triangle(8, 4, "after SSC 3 to 1");
    write_ssc(2'd3);
    check_triangle(8, 15, "after SSC 1 to 3");

    // a word held for one sample only is never taken
    write_ssc(2'd0);
    write_ftrim(4'd3);
    check_static(3, 10, "FTRIM 3 before the one-sample words");
    @(negedge CLKDIV);
    FTRIM = 4'd12;
    @(negedge CLKDIV);
    FTRIM = 4'd3;
    check_static(3, 40, "FTRIM 12 for one sample is not taken");
    @(negedge CLKDIV);
    SSC = 2'd3;
    @(negedge CLKDIV);
    SSC = 2'd0;
    check_static(3, 40, "SSC 3 for one sample is not taken");

    // NOCLK pulses while running, at several phases, some across an edge
    write_ftrim(4'd5);
    write_ssc(2'd3);
    clocks(3 * DWELL);
    for (int i = 0; i < 4; i++) begin
      real width;
      width = (i == 0) ? 0.15 : (i == 1) ? 0.45 : (i == 2) ? 0.8 : 1.6;
      check(READY == 1 && code_of(T) >= 5, $sformatf("running before NOCLK pulse %0d", i));
      @(posedge CLKDIV);
      #(0.3 * PERIOD_NS);
      NOCLK = 1;
      check_reset_state($sformatf("NOCLK pulse %0d", i));
      #(width * PERIOD_NS - RESET_NS);
      NOCLK = 0;
      waited = 0;
      while (!READY && waited < SYNC_CLOCKS + READY_COUNT + 10) begin
        @(posedge CLKDIV);
        waited++;
        #(PERIOD_NS / 4);
      end
      check(waited == SYNC_CLOCKS + READY_COUNT,
            $sformatf("READY back %0d edges after NOCLK pulse %0d", waited, i));
      clocks(2 * DWELL);
    end

    // EN low for a moment while running
    @(posedge CLKDIV);
    #(0.6 * PERIOD_NS);
    EN = 0;
    check_reset_state("EN low while running");
    check_release("EN");
    check_triangle(5, 15, "after EN low while running");

    watching = 0;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
