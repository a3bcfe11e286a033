`timescale 1ns / 1fs

// Real-number model of the amplitude loop and the fine trim, for simulation only, around the RTL of the
// spread-spectrum sequencer. Its parameters come from a file that the model bench writes from block runs at one
// corner (+purtone_params=FILE, else PARAM_FILE).
module purtone #(
  parameter string PARAM_FILE = "purtone.par",
  parameter real   STEP_NS = 0.005,
  parameter int    DWELL = 126,
  parameter int    READY_COUNT = 32
) (
  input  logic        en,
  input  logic [3:0]  trim,
  input  logic [3:0]  ftrim,
  input  logic [1:0]  ssc,
  input  real         vref,
  input  real         vbd,
  output logic        clk,
  output logic [29:0] t,
  output logic        ready,
  output real         amp
);

  localparam int  CODES = 16;
  localparam int  POINTS = 256;
  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;

  // the squarer is characterised at 0.25 V a node; below this differential amplitude the model gives no clock
  localparam real CLOCK_MIN_AMP = 0.2;

  // parameters from the block runs
  string corner;
  real   vdd, temp_c;
  bit    tank_given[CODES], sat_given[CODES];
  real   tank_f[CODES], tank_c[CODES], tank_rp[CODES], sat_amp[CODES], sat_i[CODES], sat_k[CODES];
  int    pair_count;
  real   pair_i[POINTS], pair_gm[POINTS], pair_c;
  int    det_count[CODES];
  real   det_amp[CODES * 8], det_v[CODES * 8];
  real   rep_vref, rep_vrep, det_vbd;
  real   attack, hold;
  real   ea_gain, ea_p1, ea_p2, ea_slew, ea_kick;
  bit    preset_given[CODES];
  real   preset_v[CODES], preset;
  int    tail_count;
  real   tail_v[POINTS], tail_i[POINTS];
  real   coil_l;
  real   fine_c;
  real   trip_low, trip_high;

  // state
  real vdet, vrep, vctrl, stage1, itail, i1;
  bit  awake;
  real c_tank, rp_tank, f_tank, k_sat, a_noise;

  // parameter file
  function automatic void fail(string what);
    $fatal(1, "purtone model: %s", what);
  endfunction

  function automatic void read_parameters(string path);
    int fd, n, code, lines;
    string line, key, extra;
    logic [8 * 512 - 1:0] buffer;
    real a, b, c;
    bit have_vdd, have_temp, have_rep, have_hold, have_amp, have_kick, have_pair_c, have_fine_c, have_clkmon;

    fd = $fopen(path, "r");
    if (fd == 0) fail($sformatf("cannot open parameter file %s", path));
    corner = "";
    pair_count = 0;
    tail_count = 0;
    for (int k = 0; k < CODES; k++) begin
      tank_given[k] = 0;
      sat_given[k] = 0;
      preset_given[k] = 0;
      det_count[k] = 0;
    end
    lines = 0;
    while ($fgets(buffer, fd) != 0) begin
      line = buffer;
      lines++;
      key = "";
      n = $sscanf(line, "%s", key);
      // $sscanf in Verilator gives -1 where the line ends before the format does, so every line gets an end mark
      // that the format's last %s must read
      line = {line, " ;"};
      if (n < 1 || key.len() == 0 || key.substr(0, 0) == "#") begin
        // blank line or comment
      end else if (key == "corner") begin
        n = $sscanf(line, "%s %s %s", key, corner, extra);
        if (n != 3 || extra != ";") fail($sformatf("%s line %0d: corner NAME", path, lines));
      end else if (key == "vdd" || key == "temp" || key == "kick") begin
        n = $sscanf(line, "%s %f %s", key, a, extra);
        if (n != 3 || extra != ";") fail($sformatf("%s line %0d: %s VALUE", path, lines, key));
        if (key == "vdd") begin vdd = a; have_vdd = 1; end
        else if (key == "temp") begin temp_c = a; have_temp = 1; end
        else begin ea_kick = a; have_kick = 1; end
      end else if (key == "preset") begin
        n = $sscanf(line, "%s %d %f %s", key, code, a, extra);
        if (n != 4 || extra != ";" || code < 0 || code >= CODES || a <= 0)
          fail($sformatf("%s line %0d: preset CODE VCTRL_V", path, lines));
        preset_given[code] = 1;
        preset_v[code] = a;
      end else if (key == "tank") begin
        n = $sscanf(line, "%s %d %f %f %f %s", key, code, a, b, c, extra);
        if (n != 6 || extra != ";" || code < 0 || code >= CODES || a <= 0 || b <= 0 || c <= 0)
          fail($sformatf("%s line %0d: tank CODE F_GHZ CDIFF_PF RP_OHM", path, lines));
        tank_given[code] = 1;
        tank_f[code] = a * 1e9;
        tank_c[code] = b * 1e-12;
        tank_rp[code] = c;
      end else if (key == "saturation") begin
        n = $sscanf(line, "%s %d %f %f %s", key, code, a, b, extra);
        if (n != 5 || extra != ";" || code < 0 || code >= CODES || a <= 0 || b <= 0)
          fail($sformatf("%s line %0d: saturation CODE AMP_V ITAIL_MA", path, lines));
        sat_given[code] = 1;
        sat_amp[code] = a;
        sat_i[code] = b * 1e-3;
      end else if (key == "pair") begin
        n = $sscanf(line, "%s %f %f %s", key, a, b, extra);
        if (n != 4 || extra != ";" || a <= 0 || b <= 0 || pair_count == POINTS)
          fail($sformatf("%s line %0d: pair ITAIL_MA GM_MS", path, lines));
        pair_i[pair_count] = a * 1e-3;
        pair_gm[pair_count] = b * 1e-3;
        pair_count++;
      end else if (key == "detector") begin
        n = $sscanf(line, "%s %d %f %f %s", key, code, a, b, extra);
        if (n != 5 || extra != ";" || code < 0 || code >= CODES || a < 0 || det_count[code] == 8)
          fail($sformatf("%s line %0d: detector CODE AMP_V VDET_V", path, lines));
        det_amp[8 * code + det_count[code]] = a;
        det_v[8 * code + det_count[code]] = b;
        det_count[code]++;
      end else if (key == "pair_cap") begin
        n = $sscanf(line, "%s %f %s", key, a, extra);
        if (n != 3 || extra != ";" || a < 0) fail($sformatf("%s line %0d: pair_cap CDIFF_FF", path, lines));
        pair_c = a * 1e-15;
        have_pair_c = 1;
      end else if (key == "fine_cap") begin
        n = $sscanf(line, "%s %f %s", key, a, extra);
        if (n != 3 || extra != ";" || a < 0) fail($sformatf("%s line %0d: fine_cap CDIFF_FF", path, lines));
        fine_c = a * 1e-15;
        have_fine_c = 1;
      end else if (key == "clkmon") begin
        n = $sscanf(line, "%s %f %f %s", key, a, b, extra);
        if (n != 4 || extra != ";" || a <= 0 || b <= 0)
          fail($sformatf("%s line %0d: clkmon TRIP_LOW_NS TRIP_HIGH_NS", path, lines));
        trip_low = a * 1e-9;
        trip_high = b * 1e-9;
        have_clkmon = 1;
      end else if (key == "replica") begin
        n = $sscanf(line, "%s %f %f %f %s", key, a, b, c, extra);
        if (n != 5 || extra != ";") fail($sformatf("%s line %0d: replica VREF_V VREP_V VBD_V", path, lines));
        rep_vref = a;
        rep_vrep = b;
        det_vbd = c;
        have_rep = 1;
      end else if (key == "hold") begin
        n = $sscanf(line, "%s %f %f %s", key, a, b, extra);
        if (n != 4 || extra != ";" || a <= 0 || b <= 0)
          fail($sformatf("%s line %0d: hold ATTACK_NS HOLD_NS", path, lines));
        attack = a * 1e-9;
        hold = b * 1e-9;
        have_hold = 1;
      end else if (key == "amplifier") begin
        n = $sscanf(line, "%s %f %f %f %f %s", key, a, b, c, ea_slew, extra);
        if (n != 6 || extra != ";" || b <= 0 || c <= 0 || ea_slew <= 0)
          fail($sformatf("%s line %0d: amplifier GAIN_DB P1_HZ P2_HZ SLEW_V_PER_US", path, lines));
        ea_gain = 10.0 ** (a / 20.0);
        ea_p1 = b;
        ea_p2 = c;
        ea_slew = ea_slew * 1e6;
        have_amp = 1;
      end else if (key == "tail") begin
        n = $sscanf(line, "%s %f %f %s", key, a, b, extra);
        if (n != 4 || extra != ";" || tail_count == POINTS || (tail_count > 0 && a <= tail_v[tail_count - 1]))
          fail($sformatf("%s line %0d: tail VCTRL_V ITAIL_MA, VCTRL rising", path, lines));
        tail_v[tail_count] = a;
        tail_i[tail_count] = b * 1e-3;
        tail_count++;
      end else fail($sformatf("%s line %0d: unknown key %s", path, lines, key));
    end
    $fclose(fd);

    if (!have_vdd || !have_temp || !have_rep || !have_hold || !have_amp || !have_kick || !have_pair_c || !have_fine_c
        || !have_clkmon)
      fail($sformatf("%s: vdd, temp, pair_cap, fine_cap, clkmon, replica, hold, amplifier and kick are all needed",
                     path));
    if (!preset_given[0] || !preset_given[CODES - 1]) fail($sformatf("%s: preset needs codes 0 and 15", path));
    if (!tank_given[0] || !tank_given[CODES - 1]) fail($sformatf("%s: tank needs codes 0 and 15", path));
    if (!sat_given[0] || !sat_given[CODES - 1]) fail($sformatf("%s: saturation needs codes 0 and 15", path));
    if (det_count[0] < 2 || det_count[CODES - 1] < 2)
      fail($sformatf("%s: detector needs two amplitudes at codes 0 and 15", path));
    if (pair_count < 2) fail($sformatf("%s: pair needs two tail currents", path));
    if (tail_count < 2) fail($sformatf("%s: tail needs two points", path));
    for (int k = 0; k < CODES; k++)
      for (int j = 1; j < det_count[k]; j++)
        if (det_amp[8 * k + j] <= det_amp[8 * k + j - 1]) fail($sformatf("%s: detector amplitudes must rise", path));
    for (int j = 1; j < pair_count; j++)
      if (pair_i[j] <= pair_i[j - 1]) fail($sformatf("%s: pair currents must rise", path));

    coil_l = 1.0 / ((2 * PI * tank_f[0]) ** 2 * tank_c[0]);
    for (int k = 0; k < CODES; k++)
      if (sat_given[k]) begin
        if (!tank_given[k]) fail($sformatf("%s: saturation at code %0d has no tank run", path, k));
        sat_k[k] = saturation_factor(sat_amp[k], sat_i[k], tank_rp[k]);
        // a pair on a current tail gives about 1; far from it the core run did not oscillate as it should
        if (sat_k[k] < 0.5 || sat_k[k] > 2)
          fail($sformatf("%s: saturation at code %0d gives k_sat = %g, outside 0.5 to 2", path, k, sat_k[k]));
      end
  endfunction

  // k_sat that makes the describing function hold amplitude a with tail current i on rp
  function automatic real saturation_factor(real a, real i, real rp);
    real gm, low, high, x;
    gm = pair_gm_at(i);
    if (a / rp >= gm * a / 2) fail($sformatf("saturation: %g V at %g mA needs more than the pair's gm", a, 1e3 * i));
    low = 0;
    high = 1;
    repeat (60) begin
      x = (low + high) / 2;
      if (gm * a / PI * ($asin(x) + x * $sqrt(1 - x * x)) < a / rp) low = x;
      else high = x;
    end
    return x * gm * a / i;
  endfunction

  // tables, straight between points and beyond the ends
  function automatic real line_through(real x, real x0, real x1, real y0, real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  function automatic real tail_current(real v);
    int j;
    real i;
    if (v <= tail_v[0]) return tail_i[0];
    if (v >= tail_v[tail_count - 1]) return tail_i[tail_count - 1];
    j = 1;
    while (j < tail_count - 1 && v > tail_v[j]) j++;
    i = line_through(v, tail_v[j - 1], tail_v[j], tail_i[j - 1], tail_i[j]);
    return (i > 0) ? i : 0;
  endfunction

  // gm against tail current, straight in log-log between the runs
  function automatic real pair_gm_at(real i);
    int j;
    if (i <= 0) return 0;
    j = 1;
    while (j < pair_count - 1 && i > pair_i[j]) j++;
    return $exp(line_through($ln(i), $ln(pair_i[j - 1]), $ln(pair_i[j]), $ln(pair_gm[j - 1]), $ln(pair_gm[j])));
  endfunction

  // describing function of the saturating pair: fundamental of the differential tank current, with
  // the pair saturating at k_sat I / 2, k_sat from the core run open loop at that code
  function automatic real pair_fundamental(real a, real i);
    real gm, x;
    gm = pair_gm_at(i);
    if (a <= 0 || gm <= 0) return 0;
    x = k_sat * i / (gm * a);
    if (x >= 1) return gm * a / 2;
    return gm * a / PI * ($asin(x) + x * $sqrt(1 - x * x));
  endfunction

  // capacitance, loss and the VCTRL preset are linear in code between the runs; the pair adds its own capacitance,
  // and each fine unit that is on adds its net capacitance to the tank run's, which had all of them off
  task automatic set_tank(int code, int fine);
    int low, high;
    real w;
    low = code;
    high = code;
    while (!tank_given[low]) low--;
    while (!tank_given[high]) high++;
    w = (high == low) ? 0 : real'(code - low) / real'(high - low);
    c_tank = (1 - w) * tank_c[low] + w * tank_c[high] + pair_c + fine * fine_c;
    rp_tank = 1.0 / ((1 - w) / tank_rp[low] + w / tank_rp[high]);
    low = code;
    high = code;
    while (!sat_given[low]) low--;
    while (!sat_given[high]) high++;
    w = (high == low) ? 0 : real'(code - low) / real'(high - low);
    k_sat = (1 - w) * sat_k[low] + w * sat_k[high];
    low = code;
    high = code;
    while (!preset_given[low]) low--;
    while (!preset_given[high]) high++;
    w = (high == low) ? 0 : real'(code - low) / real'(high - low);
    preset = (1 - w) * preset_v[low] + w * preset_v[high];
    f_tank = 1.0 / (2 * PI * $sqrt(coil_l * c_tank));
    a_noise = $sqrt(2 * BOLTZMANN * (temp_c + 273.15) / c_tank);
  endtask

  function automatic real detector_table(int code, real a);
    int j, base;
    base = 8 * code;
    j = 1;
    while (j < det_count[code] - 1 && a > det_amp[base + j]) j++;
    return line_through(a, det_amp[base + j - 1], det_amp[base + j], det_v[base + j - 1], det_v[base + j]);
  endfunction

  // hold node level that the followers settle to at amplitude a, between the codes that have runs
  function automatic real detector_level(int code, real a, real gate);
    int low, high;
    real w;
    low = code;
    high = code;
    while (det_count[low] < 2) low--;
    while (det_count[high] < 2) high++;
    w = (high == low) ? 0 : real'(code - low) / real'(high - low);
    return (1 - w) * detector_table(low, a) + w * detector_table(high, a) + gate - det_vbd;
  endfunction

  // settled point of the loop at the present code, solved from the tables rather than read from the run, so
  // that a loop which does not settle still gets its margin: the amplitude at which the detector meets the
  // replica, the tail current that holds it, and the VCTRL that gives that current
  task automatic settled_point(output real a_set, output real i_set, output real v_set, output string why);
    real low, high, target_v;
    why = "";
    set_tank(trim, $countones(t));
    target_v = vref - (rep_vref - rep_vrep);
    low = 0;
    high = vdd;
    if (detector_level(trim, high, vbd) < target_v) begin
      why = "no amplitude up to VDD brings the detector to the replica";
      return;
    end
    repeat (80) if (detector_level(trim, (low + high) / 2, vbd) < target_v) low = (low + high) / 2; else high = (low + high) / 2;
    a_set = (low + high) / 2;
    low = 0;
    high = tail_current(0);
    if (pair_fundamental(a_set, high) < a_set / rp_tank) begin
      why = "the tail cannot hold the settled amplitude";
      return;
    end
    repeat (80) if (pair_fundamental(a_set, (low + high) / 2) < a_set / rp_tank) low = (low + high) / 2; else high = (low + high) / 2;
    i_set = (low + high) / 2;
    low = 0;
    high = vdd;
    repeat (80) if (tail_current((low + high) / 2) > i_set) low = (low + high) / 2; else high = (low + high) / 2;
    v_set = (low + high) / 2;
  endtask

  // loop gain at the settled point, as a dc gain and four real poles; why says what stopped it, if anything
  task automatic loop_margin(output real crossover_hz, output real margin_deg, output string why);
    real a_set, i_set, v_set, da, di, slope_a, slope_i, g_tail, g_det, g0, poles[4], f, low, high, gain;
    crossover_hz = 0;
    margin_deg = 0;
    settled_point(a_set, i_set, v_set, why);
    if (why != "") return;
    da = 1e-3 * a_set;
    di = 1e-3 * i_set;
    slope_a = (pair_fundamental(a_set + da, i_set) - pair_fundamental(a_set - da, i_set)) / (2 * da);
    slope_i = (pair_fundamental(a_set, i_set + di) - pair_fundamental(a_set, i_set - di)) / (2 * di);
    g_tail = (tail_current(v_set - 1e-3) - tail_current(v_set + 1e-3)) / 2e-3;
    g_det = (detector_level(trim, a_set + da, vbd) - detector_level(trim, a_set - da, vbd)) / (2 * da);

    g0 = ea_gain * g_tail * slope_i / (1 / rp_tank - slope_a) * g_det;
    poles[0] = ea_p1;
    poles[1] = ea_p2;
    poles[2] = (1 / rp_tank - slope_a) / (2 * PI * 2 * c_tank);
    poles[3] = 1 / (2 * PI * hold);

    if (g0 <= 1) begin
      why = $sformatf("loop gain %.3g at the settled point, so the loop has no crossover", g0);
      return;
    end
    low = 1;
    high = 1e11;
    repeat (200) begin
      f = $sqrt(low * high);
      gain = g0;
      foreach (poles[k]) gain = gain / $sqrt(1 + (f / poles[k]) ** 2);
      if (gain > 1) low = f;
      else high = f;
    end
    crossover_hz = f;
    margin_deg = 180;
    foreach (poles[k]) margin_deg -= $atan(f / poles[k]) * 180 / PI;
  endtask

  // prescaler, the clock divided by 16 and held at zero while EN is low
  logic [3:0] prescale;
  logic       clkdiv;

  always @(posedge clk or negedge en)
    if (!en) prescale <= '0;
    else prescale <= prescale + 1'b1;

  assign clkdiv = prescale[3];

  // clock monitor: NOCLK is high while EN is low, until the first CLKDIV edge, and from the block's trip time
  // after the last edge, which depends on the level CLKDIV stops at
  logic    noclk;
  bit      edge_seen;
  realtime last_edge;

  always @(posedge clkdiv or negedge clkdiv or negedge en)
    if (!en) edge_seen = 0;
    else begin
      edge_seen = 1;
      last_edge = $realtime;
    end

  // spread-spectrum sequencer
  trimseq #(.DWELL(DWELL), .READY_COUNT(READY_COUNT)) sequencer (
    .CLKDIV(clkdiv), .EN(en), .NOCLK(noclk), .FTRIM(ftrim), .SSC(ssc), .T(t), .READY(ready)
  );

  // loop, stepped at a fixed time step
  real dt, target, tau, error_v, out_low, out_high, rate;
  string path;

  initial begin
    path = PARAM_FILE;
    void'($value$plusargs("purtone_params=%s", path));
    read_parameters(path);
    dt = STEP_NS * 1e-9;
    set_tank(trim, $countones(t));
    amp = a_noise;
    vdet = 0;
    vctrl = preset;
    stage1 = 0;
    itail = 0;
    awake = 0;
    clk = 0;
    noclk = 1;
  end

  always #(STEP_NS) begin
    set_tank(trim, $countones(t));
    vrep = vref - (rep_vref - rep_vrep);
    if (!en) begin
      itail = 0;
      vdet = 0;
      vctrl = preset;
      stage1 = 0;
      awake = 0;
      amp = amp - dt * amp / rp_tank / (2 * c_tank);
    end else begin
      // the amplifier's loads wake before its driver and lift VCTRL by the kick at enable
      if (!awake) begin
        stage1 = ea_kick;
        vctrl = preset + ea_kick;
        awake = 1;
      end
      itail = tail_current(vctrl);
      i1 = pair_fundamental(amp, itail);
      amp = amp + dt * (i1 - amp / rp_tank) / (2 * c_tank);

      target = detector_level(trim, amp, vbd);
      tau = (target > vdet) ? attack : hold;
      vdet = vdet + dt * (target - vdet) / tau;

      error_v = vdet - vrep;
      out_low = -preset;
      out_high = vdd - preset;
      stage1 = stage1 + dt * 2 * PI * ea_p1 * (ea_gain * error_v - stage1);
      stage1 = (stage1 < out_low) ? out_low : (stage1 > out_high) ? out_high : stage1;
      rate = 2 * PI * ea_p2 * (stage1 - (vctrl - preset));
      rate = (rate > ea_slew) ? ea_slew : (rate < -ea_slew) ? -ea_slew : rate;
      vctrl = vctrl + dt * rate;
      vctrl = (vctrl < 0) ? 0 : (vctrl > vdd) ? vdd : vctrl;
    end
    if (amp < a_noise) amp = a_noise;

    // NOCLK follows the monitor at the loop's step, so it clears a step after the first edge
    noclk = !en || !edge_seen || ($realtime - last_edge) * 1e-9 >= (clkdiv ? trip_high : trip_low);
  end

  // clock at the tank frequency once the swing drives the squarer
  always begin
    if (en && amp >= CLOCK_MIN_AMP) begin
      #(0.5e9 / f_tank) clk = ~clk;
    end else begin
      clk = 0;
      #(STEP_NS);
    end
  end

endmodule
