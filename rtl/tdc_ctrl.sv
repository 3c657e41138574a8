// Asynchronous SAR sequencer of the converter. A sample (SAMPLED) or a lone-edge
// time-out starts a conversion and drops ARM; each rising VALID of the comparator then
// stores one decision and raises one bottom plate of the lower side, eight times in all.
// The end phase runs on two delay cells, one and two periods long (ENDIN to ENDA to ENDD):
// the bottom plates return first, the result is loaded on ENDA while RSTTOP clears the top
// plates for two cell periods, and the range and ARM are updated on ENDD.
// There is no clock, so every register is clocked by the event that it records.

module tdc_ctrl (
  input  logic       rst_n,
  input  logic       range_in,
  input  logic       sampled,
  input  logic       timeout,
  input  logic       up,
  input  logic       down,
  input  logic       valid,
  input  logic       outp,
  input  logic       dly,
  input  logic       enda,
  input  logic       endd,
  output logic       arm,
  output logic       clkc,
  output logic       endin,
  output logic       rsttop,
  output logic       range_q,
  output logic [6:0] dp,
  output logic [6:0] dn,
  output logic [7:0] dout,
  output logic       ovr,
  output logic       rng,
  output logic       done
);

  logic       start_toggle;
  logic       end_toggle;
  logic       busy;
  logic       releasing;
  logic       timed_out;
  logic       lone_up;
  logic [8:1] step;
  logic [8:0] made;
  logic [7:0] code;
  logic       have_result;
  logic       end_phase;
  logic       start_event;
  logic       timeout_clear_n;

  // busy from two toggles
  // A start flips start_toggle away from end_toggle and the end copies it back, so both
  // registers are edge-clocked and no self-timed reset pulse is needed.
  assign start_event = sampled | timeout;

  always_ff @(posedge start_event or negedge rst_n)
    if (!rst_n) start_toggle <= 1'b0;
    else        start_toggle <= ~end_toggle;

  always_ff @(posedge endd or negedge rst_n)
    if (!rst_n) end_toggle <= 1'b0;
    else        end_toggle <= start_toggle;

  assign busy = start_toggle ^ end_toggle;
  assign arm  = rst_n & ~busy & ~releasing;

  // reset release
  // RST_N low empties the end-phase delay cells, and its release runs the end of a
  // conversion from the start, so even a short pulse gets two periods of top-plate reset
  // and a range load before ARM rises.

  always_ff @(posedge endd or negedge rst_n)
    if (!rst_n) releasing <= 1'b1;
    else        releasing <= 1'b0;

  // lone-edge time-out
  // The time-out chain can still deliver a late edge during a normal conversion, so it
  // only counts while the converter is idle. ENDD clears it after the forced result, but
  // only once busy has fallen: cleared on ENDD alone, it dropped end_phase one flop delay
  // before busy fell, and CLKC pulsed at the end of every forced result.
  // A second edge just ahead of the time-out leaves UP and DN both high until the PFD
  // resets, and SAMPLED high after it. UP alone can't tell which edge came first then, so
  // that sample is converted normally and reads 0 or 255 by its own sign.
  assign timeout_clear_n = rst_n & ~(endd & ~busy);

  always_ff @(posedge timeout or negedge timeout_clear_n)
    if (!timeout_clear_n) begin
      timed_out <= 1'b0;
      lone_up   <= 1'b0;
    end else begin
      timed_out <= ~busy & ~(up & down) & ~sampled;
      lone_up   <= up;
    end

  // decisions
  // step is a thermometer: step[k] is set by decision k, and made[0] stands for the start.
  assign made = {step, 1'b1};

  always_ff @(posedge valid or negedge busy)
    if (!busy) step <= '0;
    else       step <= made[7:0];

  // Each code bit is a latch that opens with the decision before its own and closes when
  // its own decision sets step[k]. OUTP leads VALID and stays until the comparator resets, a
  // delay-cell period later, so the latch closes on a settled decision. We keep the later
  // latches shut, because an open latch passes every OUTP edge on to the result and plate
  // logic behind it. After the eighth decision step[8] itself drops CLKC, so that latch has
  // only the gates from step[8] to CLKC and the comparator's reset as its hold margin.
  for (genvar k = 1; k <= 8; k++) begin : decision
    always_latch
      if (!(step[k] | ~made[k-1])) code[8-k] = outp;
  end

  // comparator clock and end phase
  assign end_phase = step[8] | timed_out;
  assign clkc      = busy & ~end_phase & ~dly;
  assign endin     = end_phase | (rst_n & releasing);
  assign rsttop    = ~rst_n | (enda & ~endd);

  // bottom plates
  // Decision k raises plate 7-k of the lower side: N when P won (code bit set), else P.
  // The code bit has settled before step[k] rises, so the plates switch without a glitch.
  for (genvar k = 1; k <= 7; k++) begin : plate
    assign dn[7-k] = step[k] &  code[8-k] & ~end_phase;
    assign dp[7-k] = step[k] & ~code[8-k] & ~end_phase;
  end

  // result, one cell period after the last decision and before busy falls
  always_ff @(posedge enda or negedge rst_n)
    if (!rst_n) begin
      dout        <= '0;
      ovr         <= 1'b0;
      rng         <= 1'b0;
      have_result <= 1'b0;
    end else if (busy) begin
      dout        <= timed_out ? {8{lone_up}} : code;
      ovr         <= timed_out | (code == 8'h00) | (code == 8'hff);
      rng         <= range_q;
      have_result <= 1'b1;
    end

  // range register
  // RST_N low loads RANGE asynchronously, so the range is defined while the converter is
  // held in reset, and ENDD loads it again at the end of the release. Synthesis makes a
  // flip-flop with set and reset of it (dfbbp), which follows RANGE all through a reset,
  // where this description takes RANGE only at the fall of RST_N.
  always_ff @(posedge endd or negedge rst_n)
    if (!rst_n) range_q <= range_in;
    else        range_q <= range_in;

  assign done = have_result & ~busy;

endmodule
