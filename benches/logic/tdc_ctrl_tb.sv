// Self-checking testbench of tdc_ctrl, with the analog blocks as behavioural delays
`timescale 1ns / 1ps

module delay_cell_model (
  input  logic in,
  output logic out
);
  // Rising edges are delayed, and IN low clears OUT at once, as in tdc_dcell.
  real rise_min = 1.0;
  real rise_max = 1.0;
  real next_rise = -1.0;
  integer seed = 1;
  int edges = 0;

  function real uniform(real low, real high);
    return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  // The first few draws of $random after a small seed are all near the middle of the range.
  function void reseed(integer value);
    integer discard;
    seed = value;
    repeat (4) discard = $random(seed);
  endfunction

  // the rise delay of the next edge, drawn ahead so that the stimulus can aim at it
  function real upcoming();
    if (next_rise < 0.0) next_rise = uniform(rise_min, rise_max);
    return next_rise;
  endfunction

  task automatic follow(int mine, logic level);
    real delay;
    if (level === 1'b1) begin
      delay = upcoming();
      next_rise = -1.0;
      #(delay);
    end else
      #(uniform(0.06, 0.15));
    if (mine == edges) out = level === 1'b1;
  endtask

  initial out = 1'b0;

  always @(in) fork follow(++edges, in); join_none
endmodule

module tdc_ctrl_tb;
  // controller ports
  logic rst_n, range_in, sampled, timeout, up, down, valid, outp, dly, enda, endd;
  logic arm, clkc, endin, rsttop, range_q, ovr, rng, done;
  logic [6:0] dp, dn;
  logic [7:0] dout;

  tdc_ctrl dut (
    .rst_n(rst_n), .range_in(range_in), .sampled(sampled), .timeout(timeout), .up(up), .down(down),
    .valid(valid), .outp(outp), .dly(dly), .enda(enda), .endd(endd), .arm(arm), .clkc(clkc),
    .endin(endin), .rsttop(rsttop), .range_q(range_q), .dp(dp), .dn(dn), .dout(dout),
    .ovr(ovr), .rng(rng), .done(done)
  );

  // run settings
  integer seed;
  integer first_seed = 1;
  integer discard;
  int conversions = 2000;
  real period;
  real settle = 0.05;
  string label = "rtl";
  ControllerModel model;

  function real uniform(real low, real high);
    return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  // tallies
  int failures = 0;
  int checks = 0;
  int samples = 0;
  int lone_starts = 0;
  int lone_stops = 0;
  int late_edges = 0;
  int timeouts = 0;
  int resets = 0;
  int resets_converting = 0;
  int range_changes = 0;
  int range_changes_sampling = 0;
  int printed = 0;
  int unknown_failures = 0;
  int plate_reset_failures = 0;
  int result_failures = 0;
  int control_failures = 0;
  int stuck_failures = 0;

  task automatic fail(string what);
    failures++;
    if (printed < 400) begin
      printed++;
      $display("%s FAIL at %0.3f ns:%s [%s]", label, $realtime, what, model.describe());
    end
  endtask

  // delay cells
  logic ph;
  assign ph = up | down;

  delay_cell_model decision_cell (.in(valid), .out(dly));
  delay_cell_model timeout_cell (.in(ph), .out(timeout));
  delay_cell_model first_end_cell (.in(endin), .out(enda));
  delay_cell_model second_end_cell (.in(enda), .out(endd));

  // comparator
  // OUTP settles first and VALID (either output high) follows it by 0.17 to 0.25 ns, both
  // ways. A falling CLKC cancels a decision that has not come yet.
  int comparisons = 0;
  int pattern = 0;

  function bit draw_decision();
    if (pattern == 1) return 1'b1;
    if (pattern == 2) return 1'b0;
    return $random(seed) & 1;
  endfunction

  task automatic compare_once(int mine, logic level);
    bit decision;
    if (level === 1'b1) begin
      decision = draw_decision();
      #(uniform(0.5, 3.0));
      if (mine != comparisons) return;
      outp = decision;
      #(uniform(0.17, 0.25));
      if (mine == comparisons) valid = 1'b1;
    end else begin
      #(uniform(0.1, 0.4));
      if (mine != comparisons) return;
      outp = 1'b0;
      #(uniform(0.17, 0.25));
      if (mine == comparisons) valid = 1'b0;
    end
  endtask

  always @(clkc) fork compare_once(++comparisons, clkc); join_none

  // PFD
  // The first edge sets UP or DN, and both high set the SAMPLED latch t_rst later and reset
  // the flops. ARM low clears the latch and holds the flops, so edges are lost meanwhile.
  // DN is called down because dn is the controller's bottom-plate bus.
  bit first_start;

  task automatic pfd_edge(bit is_start);
    if (arm !== 1'b1 || sampled) return;
    if (!up && !down) first_start = is_start;
    if (is_start) up = 1'b1;
    else down = 1'b1;
    if (up && down) fork pfd_coincide(); join_none
  endtask

  task automatic pfd_coincide();
    #(uniform(0.07, 0.15));
    if (up && down) begin
      if (arm === 1'b1) sampled = 1'b1;
      up = 1'b0;
      down = 1'b0;
    end
  endtask

  task automatic pfd_disarm();
    #(uniform(0.06, 0.2));
    if (arm !== 1'b1) begin
      up = 1'b0;
      down = 1'b0;
      sampled = 1'b0;
    end
  endtask

  always @(negedge arm) fork pfd_disarm(); join_none

  // model events
  always @(negedge rst_n) begin
    if (model.phase == CONVERTING || model.phase == FINISHING) resets_converting++;
    model.reset_fall(range_in, $realtime);
  end
  always @(posedge rst_n) model.reset_rise($realtime);
  always @(range_in) model.range_change(range_in, $realtime);
  always @(posedge sampled) model.sample();
  // A sample caught by the time-out lies beyond full scale, so the comparator saturates
  // toward the first edge's side.
  always @(posedge timeout) begin
    if ((up && down || sampled) && model.phase == IDLE) pattern = first_start ? 1 : 2;
    model.timeout(first_start, up && down || sampled);
  end
  always @(posedge valid) model.decision(outp);
  always @(posedge enda) model.enda_rise();
  always @(posedge endd) model.endd_rise(range_in, $realtime);

  // top-plate reset before each ARM rise
  // ARM may rise only after RSTTOP has been high for two delay-cell periods since ARM
  // last fell, and has gone low again.
  real arm_fell_at = 0.0;
  real rsttop_rose_at = -1.0;
  real rsttop_fell_at = -1.0;
  bit arm_rose = 0;

  always @(negedge arm) arm_fell_at = $realtime;
  always @(posedge arm) arm_rose = 1;
  always @(posedge rsttop) rsttop_rose_at = $realtime;
  always @(negedge rsttop) rsttop_fell_at = $realtime;

  function string plate_reset_rule();
    if (rsttop !== 1'b0)
      return " ARM rose with RSTTOP still high";
    if (rsttop_rose_at < arm_fell_at || rsttop_fell_at - rsttop_rose_at < 1.94 * period)
      return $sformatf(" ARM rose after %0.2f ns of top-plate reset",
                       rsttop_rose_at < arm_fell_at ? 0.0 : rsttop_fell_at - rsttop_rose_at);
    return "";
  endfunction

  // checks
  // Each input change is checked once the controller has settled, unless another comes first.
  int input_changes = 0;

  function bit unknown_output();
    return ^{arm, clkc, endin, rsttop, range_q, dp, dn, dout, ovr, rng, done} === 1'bx;
  endfunction

  task automatic check_later(int mine);
    string unknown;
    string plate_reset;
    string result;
    string control;
    #(settle);
    if (mine != input_changes) return;
    checks++;

    unknown = "";
    if (unknown_output())
      unknown = $sformatf(" unknown output ARM=%b CLKC=%b ENDIN=%b RSTTOP=%b RANGE_Q=%b DP=%b DN=%b DOUT=%b OVR=%b RNG=%b DONE=%b",
                          arm, clkc, endin, rsttop, range_q, dp, dn, dout, ovr, rng, done);
    plate_reset = "";
    if (arm_rose) begin
      arm_rose = 0;
      plate_reset = plate_reset_rule();
      model.arm_seen();
    end
    control = model.compare(arm, clkc, endin, rsttop, range_q, dp, dn, done, dly);
    result = model.compare_result(dout, ovr, rng);

    if (unknown != "") unknown_failures++;
    if (plate_reset != "") plate_reset_failures++;
    if (control != "") control_failures++;
    if (result != "") result_failures++;
    if ({unknown, plate_reset, control, result} != "") fail({unknown, plate_reset, control, result});
  endtask

  bit powered = 0;

  always @(rst_n or range_in or sampled or timeout or up or valid or outp or dly or enda or endd)
    if (powered) fork check_later(++input_changes); join_none

  // reset test
  // Every output must be 0 or 1 1 ns into a reset and 1 ns after its release.
  task automatic reset_test(string when);
    #1.0;
    if (unknown_output()) begin
      unknown_failures++;
      fail($sformatf(" reset test, %s: ARM=%b CLKC=%b ENDIN=%b RSTTOP=%b RANGE_Q=%b DP=%b DN=%b DOUT=%b OVR=%b RNG=%b DONE=%b",
                     when, arm, clkc, endin, rsttop, range_q, dp, dn, dout, ovr, rng, done));
    end
  endtask

  always @(negedge rst_n) fork reset_test("RST_N low"); join_none
  always @(posedge rst_n) fork reset_test("RST_N released"); join_none

  // stimulus
  task automatic reset_pulse(real after, real width);
    #(after);
    resets++;
    rst_n = 1'b0;
    #(width);
    rst_n = 1'b1;
  endtask

  task automatic toggle_range(real after, bit sampling);
    #(after);
    range_changes++;
    if (sampling && sampled !== 1'b1 && ph === 1'b1) range_changes_sampling++;
    range_in = ~range_in;
  endtask

  task automatic second_edge(real after, bit is_start);
    #(after);
    pfd_edge(is_start);
  endtask

  task automatic wait_armed();
    real waited;
    waited = 0.0;
    while (arm !== 1'b1 && waited < 400.0) begin
      #0.5;
      waited += 0.5;
    end
    if (arm !== 1'b1) begin
      stuck_failures++;
      fail(" ARM still low 400 ns after the last sample");
      reset_pulse(0.0, 20.0);
      #1.0;
    end
  endtask

  task automatic one_sample();
    real kind;
    real delay;
    real window;
    bit start_first;

    kind = uniform(0.0, 1.0);
    start_first = $random(seed) & 1;
    pattern = kind < 0.08 ? 1 : kind > 0.92 ? 2 : 0;
    window = timeout_cell.upcoming();

    if (kind < 0.72) begin
      samples++;
      delay = uniform(0.0, 4.2);
      window = delay + 0.15;
      pfd_edge(start_first);
      fork second_edge(delay, !start_first); join_none
    end else if (kind < 0.80) begin
      lone_starts++;
      pfd_edge(1'b1);
    end else if (kind < 0.88) begin
      lone_stops++;
      pfd_edge(1'b0);
    end else begin
      // second edge close to the time-out, on either side of it
      late_edges++;
      delay = timeout_cell.upcoming() + uniform(-0.3, 0.15);
      pfd_edge(start_first);
      fork second_edge(delay, !start_first); join_none
    end

    if (uniform(0.0, 1.0) < 0.15)
      fork toggle_range(uniform(0.0, window), 1'b1); join_none
    if (uniform(0.0, 1.0) < 0.05)
      fork reset_pulse(uniform(0.0, 70.0), uniform(0.0, 1.0) < 0.5 ? uniform(0.3, 12.0) : uniform(12.0, 40.0)); join_none
  endtask

  task automatic range_wander();
    forever begin
      #(uniform(5.0, 150.0));
      range_changes++;
      range_in = ~range_in;
    end
  endtask

  always @(posedge timeout) timeouts++;

  initial begin
    void'($value$plusargs("seed=%d", first_seed));
    seed = first_seed;
    repeat (4) discard = $random(seed);
    decision_cell.reseed(first_seed + 11);
    first_end_cell.reseed(first_seed + 12);
    second_end_cell.reseed(first_seed + 13);
    timeout_cell.reseed(first_seed + 14);
    void'($value$plusargs("conversions=%d", conversions));
    void'($value$plusargs("label=%s", label));
    period = uniform(2.5, 3.3);
    model = new();

    decision_cell.rise_min = 0.97 * period;
    decision_cell.rise_max = 1.03 * period;
    first_end_cell.rise_min = 0.97 * period;
    first_end_cell.rise_max = 1.03 * period;
    second_end_cell.rise_min = 2.10 * period;
    second_end_cell.rise_max = 2.20 * period;
    timeout_cell.rise_min = 6.0;
    timeout_cell.rise_max = 3.3 * period;

    // power-up with RST_N unknown, then low
    sampled = 1'b0;
    up = 1'b0;
    down = 1'b0;
    valid = 1'b0;
    outp = 1'b0;
    range_in = $random(seed) & 1;
    #0.5 rst_n = 1'b0;
    powered = 1;
    resets++;
    #(uniform(3.0, 20.0)) rst_n = 1'b1;

    fork range_wander(); join_none

    repeat (conversions) begin
      wait_armed();
      #(uniform(0.3, 20.0));
      wait_armed();
      one_sample();
    end
    wait_armed();
    #20.0;

    $display("%s: cell period %0.3f ns, seed %0d", label, period, first_seed);
    $display("%s: %0d samples, %0d lone START, %0d lone STOP, %0d second edges near the time-out, %0d time-outs",
             label, samples, lone_starts, lone_stops, late_edges, timeouts);
    $display("%s: %0d resets (%0d while converting), %0d range changes (%0d while sampling)",
             label, resets, resets_converting, range_changes, range_changes_sampling);
    $display("%s: %0d checks, %0d failing: %0d unknown outputs, %0d ARM rises without the top-plate reset, %0d control outputs, %0d results, %0d stuck",
             label, checks, failures, unknown_failures, plate_reset_failures, control_failures, result_failures, stuck_failures);
    $finish(0);
  end
endmodule
