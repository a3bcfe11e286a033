`timescale 1ns / 1fs

// Runs the model from enable at one trim code and prints its figures as "name = value".
// Plusargs: +code=N +ftrim=N +ssc=N +vref=V +vbd=V +end_ns=T +window_ns=T +trace=FILE, and +up_ns=T +down_ns=T
// for a 20 mV step of VREF up and back down. DWELL is the sequencer's, shortened to see the spread's period.
module purtone_bench #(
  parameter int DWELL = 126
);

  localparam real ENABLE_NS = 5;
  localparam real SAMPLE_NS = 0.05;
  localparam int  SAMPLES = 200000;

  logic        en;
  logic [3:0]  trim, ftrim;
  logic [1:0]  ssc;
  real         vref, vbd, amp;
  logic        clk, ready;
  logic [29:0] t;

  purtone #(.DWELL(DWELL)) dut (
    .en(en), .trim(trim), .ftrim(ftrim), .ssc(ssc), .vref(vref), .vbd(vbd), .clk(clk), .t(t), .ready(ready),
    .amp(amp)
  );

  int    code, fine, spread, count, fd, edges;
  real   end_ns, window_ns, up_ns, down_ns, vref_pin;
  real   trace[SAMPLES];
  string trace_file;
  bit    stepped;

  // mean over the window before t_ns
  function automatic real settled(real t_ns);
    real sum;
    int first, last;
    last = int'(t_ns / SAMPLE_NS) - 1;
    first = last - int'(window_ns / SAMPLE_NS) + 1;
    sum = 0;
    for (int k = first; k <= last; k++) sum += trace[k];
    return sum / (last - first + 1);
  endfunction

  // time after start from which the envelope stays within 10% of final
  function automatic real settle_time(real start_ns, real stop_ns, real final_v);
    int last_out;
    last_out = -1;
    for (int k = int'(start_ns / SAMPLE_NS); k < int'(stop_ns / SAMPLE_NS); k++)
      if ((trace[k] - final_v) > 0.1 * final_v || (final_v - trace[k]) > 0.1 * final_v) last_out = k;
    if (last_out < 0) return 0;
    return (last_out + 1) * SAMPLE_NS - start_ns;
  endfunction

  // largest excursion beyond the new level, in % of the step
  function automatic real overshoot(real from_ns, real to_ns);
    real start_v, final_v, worst, beyond;
    start_v = settled(from_ns);
    final_v = settled(to_ns);
    worst = 0;
    for (int k = int'(from_ns / SAMPLE_NS); k < int'(to_ns / SAMPLE_NS); k++) begin
      beyond = 100 * (trace[k] - final_v) / (final_v - start_v);
      if (beyond > worst) worst = beyond;
    end
    return worst;
  endfunction

  always @(posedge clk) edges++;

  // the first two returns of the fine code from FTRIM + 1 to FTRIM, a triangle apart
  int      fine_code, returns, return_edges[2];
  realtime return_ns[2];

  initial begin
    fine_code = 0;
    returns = 0;
  end

  always @(t) begin
    if ($countones(t) == fine && fine_code == fine + 1 && returns < 2) begin
      return_ns[returns] = $realtime;
      return_edges[returns] = edges;
      returns++;
    end
    fine_code = $countones(t);
  end

  initial begin
    real final_v, crossover_hz, margin_deg;
    string why;

    code = 8;
    fine = 0;
    spread = 0;
    vref_pin = 1.355;
    vbd = 1.1;
    end_ns = 250;
    window_ns = 30;
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("ftrim=%d", fine));
    void'($value$plusargs("ssc=%d", spread));
    void'($value$plusargs("vref=%f", vref_pin));
    void'($value$plusargs("vbd=%f", vbd));
    void'($value$plusargs("end_ns=%f", end_ns));
    void'($value$plusargs("window_ns=%f", window_ns));
    stepped = $value$plusargs("up_ns=%f", up_ns);
    if (stepped && !$value$plusargs("down_ns=%f", down_ns)) $fatal(1, "+up_ns needs +down_ns");
    if (stepped && (up_ns <= 0 || down_ns <= up_ns)) $fatal(1, "+up_ns and +down_ns must rise from 0");
    if (end_ns / SAMPLE_NS >= SAMPLES) $fatal(1, "+end_ns is longer than the trace");
    if (code < 0 || code > 15) $fatal(1, "+code must be 0 to 15");
    if (fine < 0 || fine > 15) $fatal(1, "+ftrim must be 0 to 15");
    if (spread < 0 || spread > 3) $fatal(1, "+ssc must be 0 to 3");

    trim = code[3:0];
    ftrim = fine[3:0];
    ssc = spread[1:0];
    vref = vref_pin;
    en = 0;
    edges = 0;
    fd = 0;
    if ($value$plusargs("trace=%s", trace_file)) begin
      fd = $fopen(trace_file, "w");
      if (fd == 0) $fatal(1, "cannot write %s", trace_file);
      $fwrite(fd, "time amp vctrl itail vdet\n");
    end

    fork
      begin
        #(ENABLE_NS) en = 1;
      end
      if (stepped) begin
        #(up_ns) vref = vref_pin + 0.02;
        #(down_ns - up_ns) vref = vref_pin;
      end
      for (count = 0; count * SAMPLE_NS < end_ns; count++) begin
        trace[count] = amp;
        if (fd != 0) $fwrite(fd, "%g %g %g %g %g\n", count * SAMPLE_NS * 1e-9, amp, dut.vctrl, dut.itail, dut.vdet);
        #(SAMPLE_NS);
      end
    join
    if (fd != 0) $fclose(fd);

    final_v = settled(stepped ? up_ns : end_ns);
    dut.loop_margin(crossover_hz, margin_deg, why);
    $display("amp_v = %.4f", final_v);
    $display("settle_ns = %.2f", settle_time(ENABLE_NS, stepped ? up_ns : end_ns, final_v));
    $display("itail_ma = %.4f", 1e3 * dut.itail);
    $display("vctrl_v = %.4f", dut.vctrl);
    $display("f_ghz = %.6f", 1e-9 * dut.f_tank);
    $display("fine_code = %0d", fine_code);
    $display("ready = %0d", ready);
    $display("clock_edges = %0d", edges);
    if (returns == 2) begin
      $display("spread_period_ns = %.4f", return_ns[1] - return_ns[0]);
      $display("spread_period_cycles = %0d", return_edges[1] - return_edges[0]);
    end
    if (why == "") begin
      $display("crossover_mhz = %.3f", 1e-6 * crossover_hz);
      $display("pm_deg = %.2f", margin_deg);
    end else $display("loop: %s", why);
    if (stepped) begin
      $display("overshoot_up_pct = %.2f", overshoot(up_ns, down_ns));
      $display("overshoot_down_pct = %.2f", overshoot(down_ns, end_ns));
    end
    $finish;
  end

endmodule
