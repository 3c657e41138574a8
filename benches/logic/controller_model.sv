// Reference model of the SAR controller, written from the description of one conversion

typedef enum int {IN_RESET, RECOVERING, IDLE, CONVERTING, FINISHING} phase_t;

class ControllerModel;
  phase_t phase;
  real window;

  // conversion in progress
  int decisions;
  bit [7:0] code;
  bit forced;
  bit lone_start;
  bit ends_started;
  bit sample_range;

  // result held on DOUT, OVR and RNG
  bit result_known;
  bit [7:0] dout;
  bit ovr;
  bit rng;

  // range register
  // A RANGE change within the window of the register's own edge may land either side of it.
  bit range_register;
  bit range_either;
  bit range_other;
  real range_changed_at;
  real range_edge_at;

  function new();
    window = 0.1;
    phase = IN_RESET;
    result_known = 0;
    range_either = 0;
    range_changed_at = -1.0e9;
    range_edge_at = -1.0e9;
  endfunction

  // events seen on the controller's inputs

  function void reset_fall(bit range_in, real now);
    phase = IN_RESET;
    result_known = 0;
    decisions = 0;
    code = 0;
    forced = 0;
    ends_started = 0;
    register_range(range_in, now);
  endfunction

  // The release must run the end of a conversion before ARM rises. Its order is left open
  // here, and the testbench holds each ARM rise to two periods of top-plate reset.
  function void reset_rise(real now);
    phase = RECOVERING;
    range_edge(now);
  endfunction

  function void range_change(bit range_in, real now);
    range_changed_at = now;
    if (phase == IN_RESET)
      register_range(range_in, now);
    else if (now - range_edge_at < window) begin
      range_either = 1;
      range_other = range_in;
    end
  endfunction

  function void sample();
    if (phase != IDLE) return;
    phase = CONVERTING;
    decisions = 0;
    code = 0;
    forced = 0;
    ends_started = 0;
    sample_range = range_register;
  endfunction

  // A time-out that finds both edges in, or the sample already taken, is no lone edge: the
  // sample, far beyond full scale, is converted like any other.
  function void timeout(bit first_was_start, bit both_edges_in);
    if (phase != IDLE) return;
    if (both_edges_in) begin
      sample();
      return;
    end
    phase = FINISHING;
    forced = 1;
    lone_start = first_was_start;
    ends_started = 0;
    sample_range = range_register;
  endfunction

  function void decision(bit outp);
    if (phase != CONVERTING || decisions == 8) return;
    code = code | ({7'b0, outp} << (7 - decisions));
    decisions++;
    if (decisions == 8) phase = FINISHING;
  endfunction

  function void enda_rise();
    if (phase == FINISHING) ends_started = 1;
  endfunction

  function void endd_rise(bit range_in, real now);
    if (phase == FINISHING && ends_started) begin
      phase = IDLE;
      dout = new_dout();
      ovr = new_ovr();
      rng = sample_range;
      result_known = 1;
      register_range(range_in, now);
    end else if (phase == RECOVERING)
      register_range(range_in, now);
  endfunction

  function void arm_seen();
    if (phase == RECOVERING) phase = IDLE;
  endfunction

  function void register_range(bit range_in, real now);
    range_register = range_in;
    range_either = 0;
    range_edge(now);
  endfunction

  // an edge of the range register; a RANGE change just before it may have missed it
  function void range_edge(real now);
    range_edge_at = now;
    if (now - range_changed_at < window) begin
      range_either = 1;
      range_other = ~range_register;
    end
  endfunction

  // result of the conversion in progress

  function bit [7:0] new_dout();
    if (forced) return lone_start ? 8'hff : 8'h00;
    return code;
  endfunction

  function bit new_ovr();
    return forced || code == 8'h00 || code == 8'hff;
  endfunction

  // bottom plates: decision k raises plate 7-k of the side that lost
  function bit [13:0] plates();
    bit [6:0] p;
    bit [6:0] n;
    p = 0;
    n = 0;
    if (phase == CONVERTING)
      for (int k = 1; k <= decisions && k <= 7; k++)
        if (((code >> (8 - k)) & 8'd1) != 0) n = n | (7'b1 << (7 - k));
        else p = p | (7'b1 << (7 - k));
    return {p, n};
  endfunction

  // comparisons, each returning its mismatches
  // DOUT, OVR and RNG are left open in the end phase. A wrong result is taken over once it
  // has been reported, so that it is counted once.
  function string compare(logic arm, logic clkc, logic endin, logic rsttop, logic range_q,
                          logic [6:0] dp, logic [6:0] dn, logic done, logic dly);
    string text;
    bit [13:0] want;

    text = "";
    want = plates();

    if (phase != RECOVERING) begin
      if (arm !== (phase == IDLE))
        text = {text, $sformatf(" ARM=%b", arm)};
      if (endin !== (phase == FINISHING))
        text = {text, $sformatf(" ENDIN=%b", endin)};
      if (rsttop !== (phase == IN_RESET || (phase == FINISHING && ends_started)))
        text = {text, $sformatf(" RSTTOP=%b", rsttop)};
    end
    if (clkc !== (phase == CONVERTING && !dly))
      text = {text, $sformatf(" CLKC=%b", clkc)};
    if ({dp, dn} !== want)
      text = {text, $sformatf(" DP=%b DN=%b (want %b %b)", dp, dn, want[13:7], want[6:0])};
    if (done !== (phase == IDLE && result_known))
      text = {text, $sformatf(" DONE=%b", done)};

    if (range_q !== range_register && !(range_either && range_q === range_other))
      text = {text, $sformatf(" RANGE_Q=%b", range_q)};
    else if (range_either && range_q === range_other) begin
      range_register = range_other;
      range_either = 0;
    end

    return text;
  endfunction

  function string compare_result(logic [7:0] dout_seen, logic ovr_seen, logic rng_seen);
    if (!result_known || (phase != IDLE && phase != CONVERTING)) return "";
    if (dout_seen === dout && ovr_seen === ovr && rng_seen === rng) return "";
    compare_result = $sformatf(" DOUT=%h OVR=%b RNG=%b (want %h %b %b)",
                               dout_seen, ovr_seen, rng_seen, dout, ovr, rng);
    dout = dout_seen;
    ovr = ovr_seen;
    rng = rng_seen;
  endfunction

  function string describe();
    string name;
    case (phase)
      IN_RESET: name = "in reset";
      RECOVERING: name = "leaving reset";
      IDLE: name = "idle";
      CONVERTING: name = "converting";
      default: name = "ending";
    endcase
    if (forced && lone_start) return {name, ", forced, lone START"};
    if (forced) return {name, ", forced, lone STOP"};
    return $sformatf("%s, %0d decisions %b", name, decisions, code);
  endfunction
endclass
