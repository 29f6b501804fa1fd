// cal_rtl bench: hauvra_cal in Icarus around a behavioural model of the seven comparators (rows logic_bench and
// logic_reset; architecture, section 7). Run by benches/cal_rtl.py. Prints "failures = N" from the
// self-checking calibrations and "reset_unknowns = N" from a separate reset test.
//
// Why this shape: the logic's job is a search whose answer is known on a noiseless comparator, so every run is
// held to that answer, and everything the logic should ignore is made random, so that a vote of the wrong cycle
// or a majority of fewer than five shows as a wrong code.
//
// Comparator model. With the inputs on vcm, comparator i decides q = 1 when its threshold
//   th_i(c, hp, hn) = offset_i + c * step_i(sign of c) + hn * half_n_i - hp * half_p_i
// is below zero, where c = dn - dp is the trim in force (a separate step for each side) and hp, hn are the half
// steps (R12: hp on s1 lowers the threshold by about half the s1 step, hn on s2 raises it). It decides in the
// compare half (clk low), at the trims that stand at the clock's fall, and q holds until its next decision (the
// SR latch). Noise is seeded and bounded so that the majority of five is always right: of the first five
// decisions at one trim, two chosen at random are flipped. Decisions in reset, in the two settling cycles after
// reset, and beyond the fifth at one trim are random. A logic that counts a vote of the wrong trim, or takes
// the majority of fewer votes, therefore soon gives a wrong code.
//
// When q arrives (R15). In an "instant" run q moves 1 ps after the clock's fall. In a "delayed" run it follows
// the decision-delay law of architecture section 8,
//   t_q = t_dres + t0 + tau * ln(V1 / |vod|),   V1 = 1 V, vod = -th (the inputs are tied),
// from the clock's fall. Each comparator lies between the typical and ss_cold figures of the README's run G: delay
// at 1 mV 1.40 to 2.17 ns and clock fall to dres 1.68 to 2.16 ns (5 ns - timing_slack - delay - the flat 0.3 ns
// setup that run G's timing_slack counted), so that q at 1 mV lands 0.67 to 1.92 ns before the sampling edge. tau,
// 0.10 to 0.15 ns, is assumed (no run of the project gives it yet). A smaller overdrive lands later, and an
// overdrive so small that q would land after the edge is cut at 10 ps before it: a decision the latch has not
// finished by the edge is the circuit's own (architecture, section 6), not the logic's. Each delayed run repeats
// an instant run with the same comparators and the same noise, and must give the same c_off.
//
// Checks (failures), for every comparator and run: c_off (the trims at the edge that loads it) and the final
// dp/dn/sat against the same search run on the noiseless model, so that the nominal codes 10*(i-3) are added
// and a sum beyond +-63 saturates and raises sat; the residual th(c_off) within half a step when the steps are
// equal and the half step is exactly half of one ("centred" runs), and within its bound otherwise
// ([half_p - step_n, half_p) for a positive trim, [-half_n, step_p - half_n) for a negative one); done rising
// exactly 45 cycles after the first rising edge that follows the reset release; cal = !done; the trims moving
// only at the steps' load edges (cycles 8, 14, ..., 44, and 45 for the final code) and only at a rising clk
// edge; the half step: none in the sign step (cycles 0..7), held against the trim's direction (hp when the sign
// step said q = 1, a positive trim; hn otherwise) from the bit-5 trial to the load of c_off (cycles 8..44),
// released at done (cycle 45 on), never both; dp and dn never both non-zero; trims held after done; reset values
// in reset, also when reset cuts a search short; no unknown output; the same c_off delayed as instant; at least
// one delayed q landing within the last 0.5 ns before its sampling edge.
//
// Reset test (reset_unknowns), on a second instance with its own reset: from the power-up assertion of rst_n
// on (rst_n x before it), every output bit is checked for x or z at every change and at every clock edge, while
// q is x whenever rst_n is low (the comparators' outputs are unknown at power-up), through reset cut short in a
// search, a calibration to done, reset after done, and a reset pulse of 1 ns across a rising edge.

`timescale 1ns/1ps
module cal_rtl_tb;

  localparam int  DONE_CYCLE = 45;
  localparam real HALF_NS    = 5.0;        // half of the 10 ns clock: the compare half
  localparam real INSTANT_NS = 0.001;      // q after the clock's fall in an instant run
  localparam real LAST_NS    = HALF_NS - 0.01;
  localparam real LATE_NS    = HALF_NS - 0.5;
  localparam real V1_UV      = 1.0e6;

  logic            clk = 1'b1;      // high first: rising edges at 0, 10, 20 ... ns
  logic            rst_n;           // x until 0.5 ns, then low: a real falling edge at power-up
  logic [6:0]      q = '0;
  wire             cal, done;
  wire  [6:0]      sat;
  wire  [6:0][5:0] dp, dn;
  wire  [6:0]      hp, hn;

  hauvra_cal dut (.clk(clk), .rst_n(rst_n), .q(q), .cal(cal), .done(done), .sat(sat), .dp(dp), .dn(dn),
                  .hp(hp), .hn(hn));

  always #5 clk = ~clk;

  integer seed = 7;
  integer failures = 0;
  integer reset_unknowns = 0;
  integer late_q = 0;                // delayed decisions that landed within 0.5 ns of their sampling edge
  bit     checking = 1'b0;           // set once the first reset has had its effect
  bit     delayed = 1'b0;            // q by the decision-delay law, else instant
  bit     reset_test_done = 1'b0;

  // Comparator parameters, in uV and ns.
  integer offset_uv [7];
  integer step_p_uv [7];             // step for c < 0 (dp side)
  integer step_n_uv [7];             // step for c > 0 (dn side)
  integer half_p_uv [7];             // half step on s1 (hp): lowers the threshold
  integer half_n_uv [7];             // half step on s2 (hn): raises the threshold
  real    t_dres_ns [7];
  real    t0_ns     [7];
  real    tau_ns    [7];
  integer worst_residual_uv = 0;     // largest |th(c_off)| seen in the centred runs

  // Cycle n starts at the n-th rising edge after the reset release (n = 0 first); -1 before it.
  integer cycle = -1;
  realtime last_rise = 0.0;
  integer done_cycle = -1;
  logic [6:0][5:0] c_off_dp, c_off_dn;    // trims in force after the edge that loads c_off (cycle 44)
  integer got_c_off [7];                   // c_off of the last calibration, 999 where none was loaded

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %t: %s", $realtime, what);
  endtask

  function automatic integer trim_code(input integer i);
    return integer'(dn[i]) - integer'(dp[i]);
  endfunction

  function automatic integer threshold(input integer i, input integer code, input bit h_p, input bit h_n);
    return offset_uv[i] + code * (code > 0 ? step_n_uv[i] : step_p_uv[i]) + (h_n ? half_n_uv[i] : 0)
           - (h_p ? half_p_uv[i] : 0);
  endfunction

  function automatic bit decide(input integer i, input integer code, input bit h_p, input bit h_n);
    return threshold(i, code, h_p, h_n) < 0;
  endfunction

  // The sign step's answer (q = 1: a positive trim), which sets the side of the half step.
  function automatic bit sign_answer(input integer i);
    return decide(i, 0, 1'b0, 1'b0);
  endfunction

  // The search of architecture section 7 on the noiseless model: c_off, the final code and whether it was
  // clipped. The half step of steps 2..7 pushes against the trim: hp for a positive trim, hn for a negative one.
  task automatic expected(input integer i, output integer c_off, output integer code, output bit clipped);
    bit     first;
    integer magnitude, trial;
    first = decide(i, 0, 1'b0, 1'b0);
    magnitude = 0;
    for (int b = 5; b >= 0; b--) begin
      trial = magnitude | (1 << b);
      if (decide(i, first ? trial : -trial, first, !first) == first) magnitude = trial;
    end
    c_off = first ? magnitude : -magnitude;
    code = c_off + 10 * (i - 3);
    clipped = (code > 63) || (code < -63);
    if (code > 63)  code = 63;
    if (code < -63) code = -63;
  endtask

  // When q lands after the clock's fall (header): the decision-delay law, or at once.
  function automatic real landing_ns(input integer i, input integer th_uv);
    real vod_uv, t;
    if (!delayed) return INSTANT_NS;
    vod_uv = th_uv < 0 ? -th_uv : th_uv;
    if (vod_uv == 0.0) return LAST_NS;
    t = t_dres_ns[i] + t0_ns[i] + tau_ns[i] * $ln(V1_UV / vod_uv);
    return t > LAST_NS ? LAST_NS : t;
  endfunction

  // ---- Comparator model --------------------------------------------------------------------------------
  integer last_code [7];             // trim in force at the last decision, half step included
  integer run_len   [7];             // decisions at the current trim, counted from the first settled one
  bit     flip      [7][5];

  always @(negedge rst_n) cycle = -1;

  always @(posedge clk) begin
    last_rise = $realtime;
    if (rst_n === 1'b1) cycle = cycle + 1;
  end

  always @(negedge clk) begin : model
    logic [6:0] next;
    real        at [7];
    bit         moved [7];
    real        now, soonest;
    integer     code, a, b, pick;
    for (int i = 0; i < 7; i++) begin
      code = 4 * trim_code(i) + 2 * hp[i] + hn[i];      // a change of the half step is a new trim too
      if (rst_n !== 1'b1 || cycle < 2) begin
        next[i] = $random(seed);                      // in reset, or vip/vin not yet settled on vcm
      end else begin
        if (cycle == 2 || code != last_code[i]) begin
          run_len[i] = 0;
          a = {$random(seed)} % 5;
          b = (a + 1 + {$random(seed)} % 4) % 5;
          for (int k = 0; k < 5; k++) flip[i][k] = (k == a) || (k == b);
        end else begin
          run_len[i] = run_len[i] + 1;
        end
        if (run_len[i] < 5) next[i] = decide(i, trim_code(i), hp[i], hn[i]) ^ flip[i][run_len[i]];
        else                next[i] = $random(seed);
      end
      last_code[i] = code;
      at[i] = landing_ns(i, threshold(i, trim_code(i), hp[i], hn[i]));
      moved[i] = 1'b0;
      if (delayed && at[i] >= LATE_NS) late_q++;
    end
    // Each q lands at its own time, the earliest first.
    now = 0.0;
    repeat (7) begin
      soonest = HALF_NS;
      pick = 0;
      for (int i = 0; i < 7; i++)
        if (!moved[i] && at[i] < soonest) begin
          soonest = at[i];
          pick = i;
        end
      #(soonest - now) q[pick] = next[pick];
      moved[pick] = 1'b1;
      now = soonest;
    end
  end

  // ---- Continuous checks -------------------------------------------------------------------------------
  task automatic check_outputs(input string where);
    // XOR reduction: x as soon as one bit is x or z ($isunknown of a concatenation misreads in Icarus 13).
    if ((^{cal, done, sat, dp, dn, hp, hn}) === 1'bx) begin
      fail($sformatf("%s: unknown output: cal=%b done=%b sat=%b dp=%b dn=%b hp=%b hn=%b",
                     where, cal, done, sat, dp, dn, hp, hn));
    end else begin
      if (rst_n === 1'b0 && !(cal === 1'b1 && done === 1'b0 && sat === '0 && dp === '0 && dn === '0 &&
                              hp === '0 && hn === '0))
        fail($sformatf("%s: outputs are not at their reset values", where));
      if (cal === done) fail($sformatf("%s: cal = done = %b", where, cal));
      for (int i = 0; i < 7; i++) begin
        if (dp[i] != 0 && dn[i] != 0) fail($sformatf("%s: comparator %0d has dp and dn both set", where, i));
        if (hp[i] && hn[i]) fail($sformatf("%s: comparator %0d has hp and hn both set", where, i));
      end
    end
  endtask

  // The sequence of section 7, in each cycle after a rising edge: the trims move only at the edges that load a
  // step (cycles 8, 14, ..., 38), c_off (44) and the final code (45); the half step is none in the sign step
  // (cycles 0..7), against the trim's direction from the bit-5 trial to the load of c_off (8..44), released
  // with the final code at done (45 on).
  logic [6:0][5:0] dp_before, dn_before;
  task automatic check_sequence();
    bit want_p, want_n, first, loads;
    if (rst_n !== 1'b1 || cycle < 0) return;
    loads = (cycle >= 8 && cycle <= 44 && (cycle - 8) % 6 == 0) || cycle == 45;
    if (!loads && (dp !== dp_before || dn !== dn_before))
      fail($sformatf("cycle %0d: trims moved at an edge that loads no step", cycle));
    if (cycle == 44) begin
      c_off_dp = dp;
      c_off_dn = dn;
    end
    for (int i = 0; i < 7; i++) begin
      first = sign_answer(i);
      if (cycle >= 8 && cycle <= 44) begin
        want_p = first;
        want_n = !first;
      end else begin
        want_p = 1'b0;
        want_n = 1'b0;
      end
      if (hp[i] !== want_p || hn[i] !== want_n)
        fail($sformatf("cycle %0d: comparator %0d (offset %0d uV, sign step q=%b) has hp=%b hn=%b, expected %b %b",
                       cycle, i, offset_uv[i], first, hp[i], hn[i], want_p, want_n));
    end
  endtask

  always @(posedge clk) begin
    dp_before = dp;
    dn_before = dn;
    if (checking) #0.1 begin
      check_outputs("rise");
      check_sequence();
    end
  end
  always @(negedge clk) if (checking) #0.1 check_outputs("fall");

  // Trims move only at a rising edge while out of reset (the DACs settle during the reset half).
  always @(dp or dn or hp or hn or sat or cal or done)
    if (checking && rst_n === 1'b1 && $realtime != last_rise) fail("outputs changed away from a rising clk edge");

  always @(posedge done)
    if (checking) done_cycle = cycle;

  // ---- Scenarios ---------------------------------------------------------------------------------------
  // The half step is two units in series: 0.48 of a step of its own side's DAC (random_steps; a model value
  // between design notes 11's 0.46 and design notes 21's 0.50), or exactly half of the 5 mV step. Timing between
  // the typical and ss_cold figures (header).
  task automatic set_comparators(input integer spread_uv, input bit random_steps);
    real share;
    for (int i = 0; i < 7; i++) begin
      offset_uv[i] = spread_uv == 0 ? 0 : ($random(seed) % spread_uv);
      step_p_uv[i] = random_steps ? 4000 + {$random(seed)} % 2001 : 5000;
      step_n_uv[i] = random_steps ? 4000 + {$random(seed)} % 2001 : 5000;
      half_p_uv[i] = random_steps ? step_p_uv[i] * 48 / 100 : step_p_uv[i] / 2;
      half_n_uv[i] = random_steps ? step_n_uv[i] * 48 / 100 : step_n_uv[i] / 2;
      share        = ({$random(seed)} % 1001) / 1000.0;
      t_dres_ns[i] = 1.68 + 0.48 * share;
      tau_ns[i]    = 0.10 + 0.05 * share;
      t0_ns[i]     = 1.40 + 0.77 * share - tau_ns[i] * $ln(V1_UV / 1000.0);
    end
  endtask

  // th(c_off) of the logic's result, with the half step released, against its bound (header). A c_off at the
  // end of the range (+-63) leaves an offset that the range can't reach, and is not judged.
  task automatic check_residual(input string name, input integer i, input integer c_off, input bit centred);
    integer th;
    bit     first;
    if (c_off >= 63 || c_off <= -63) return;
    first = sign_answer(i);
    th = threshold(i, c_off, 1'b0, 1'b0);
    if (first ? (th < half_p_uv[i] - step_n_uv[i] || th >= half_p_uv[i])
              : (th < -half_n_uv[i] || th >= step_p_uv[i] - half_n_uv[i]))
      fail($sformatf("%s: comparator %0d (offset %0d uV): th(c_off = %0d) = %0d uV is outside its bound",
                     name, i, offset_uv[i], c_off, th));
    if (centred) begin
      if (th > 2500 || th < -2500)
        fail($sformatf("%s: comparator %0d: |th(c_off)| = %0d uV is over half a step", name, i, th));
      if ((th < 0 ? -th : th) > worst_residual_uv) worst_residual_uv = th < 0 ? -th : th;
    end
  endtask

  // Reset asserted mid-cycle, held three cycles, released `release_ns` after a rising edge.
  task automatic reset_and_release(input realtime release_ns);
    @(posedge clk) #3.3;
    rst_n = 1'b0;
    #0.01 check_outputs("reset asserted");
    repeat (3) @(posedge clk);
    #(release_ns) rst_n = 1'b1;
  endtask

  // One calibration; got_c_off holds the c_off that the logic loaded (cycle 44), for the delayed twin.
  task automatic calibrate(input string name, input realtime release_ns, input bit centred = 1'b0);
    integer c_off, code;
    bit     clipped;
    logic [5:0] want_dp, want_dn;
    logic [6:0][5:0] held_dp, held_dn;
    done_cycle = -1;
    c_off_dp = 'x;
    c_off_dn = 'x;
    for (int i = 0; i < 7; i++) got_c_off[i] = 999;
    reset_and_release(release_ns);
    for (int n = 0; n < DONE_CYCLE + 10 && done !== 1'b1; n++) @(posedge clk);
    #0.1;                                             // all flip-flops of that edge updated
    if (done !== 1'b1) begin
      fail($sformatf("%s: done never rose", name));
      return;
    end
    if (done_cycle != DONE_CYCLE)
      fail($sformatf("%s: done rose in cycle %0d, not %0d", name, done_cycle, DONE_CYCLE));
    for (int i = 0; i < 7; i++) begin
      expected(i, c_off, code, clipped);
      if ((^{c_off_dp[i], c_off_dn[i]}) !== 1'bx) got_c_off[i] = integer'(c_off_dn[i]) - integer'(c_off_dp[i]);
      if (got_c_off[i] != c_off)
        fail($sformatf("%s: comparator %0d (offset %0d uV): c_off = %0d, expected %0d",
                       name, i, offset_uv[i], got_c_off[i], c_off));
      want_dp = code < 0 ? 6'(-code) : 6'd0;
      want_dn = code > 0 ? 6'(code) : 6'd0;
      if (dp[i] !== want_dp || dn[i] !== want_dn || sat[i] !== clipped)
        fail($sformatf("%s: comparator %0d (offset %0d uV): dp=%0d dn=%0d sat=%b, expected dp=%0d dn=%0d sat=%b",
                       name, i, offset_uv[i], dp[i], dn[i], sat[i], want_dp, want_dn, clipped));
      check_residual(name, i, got_c_off[i], centred);
    end
    held_dp = dp;
    held_dn = dn;
    repeat (20) @(posedge clk);                       // q random or flipped: nothing may move now
    if (dp !== held_dp || dn !== held_dn || done !== 1'b1 || cal !== 1'b0)
      fail($sformatf("%s: trims or flags moved after done", name));
  endtask

  // The same comparators and noise twice: q at once, then by the decision-delay law; c_off must agree (R15).
  task automatic calibrate_twice(input string name, input realtime release_ns, input bit centred = 1'b0);
    integer noise_seed;
    integer instant_c_off [7];
    noise_seed = seed;
    delayed = 1'b0;
    calibrate({name, ", q instant"}, release_ns, centred);
    for (int i = 0; i < 7; i++) instant_c_off[i] = got_c_off[i];
    seed = noise_seed;
    delayed = 1'b1;
    calibrate({name, ", q delayed"}, release_ns, centred);
    delayed = 1'b0;
    for (int i = 0; i < 7; i++)
      if (got_c_off[i] != instant_c_off[i])
        fail($sformatf("%s: comparator %0d: c_off %0d with q delayed, %0d with q instant",
                       name, i, got_c_off[i], instant_c_off[i]));
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    #0.5 rst_n = 1'b0;
    #0.5 checking = 1'b1;
    check_outputs("power-up reset");

    // All offsets zero: every sign negative, c_off = 0, the nominal codes alone.
    set_comparators(0, 1'b0);
    calibrate_twice("zero offsets", 2.5);

    // Clipping on both ends: n = -30 with c_off near -40, n = +30 with c_off near +40.
    set_comparators(0, 1'b0);
    offset_uv[0] = 201000;
    offset_uv[6] = -198000;
    offset_uv[3] = 400000;                            // beyond the range: c_off = -63, no clip at n = 0
    calibrate_twice("clipping", 7.5);

    // Saturation at its edges, equal 5 mV steps: c_off -33 and +33 at n = -+30 give -+63 (no clip);
    // c_off -44 and +44 at n = -+20 give -+64 (clipped to -+63).
    set_comparators(0, 1'b0);
    offset_uv[0] = 165000;
    offset_uv[6] = -165000;
    offset_uv[1] = 220000;
    offset_uv[5] = -220000;
    calibrate_twice("saturation edges", 2.5);

    // Reset in the middle of a search: reset values at once, then a full search again.
    set_comparators(300000, 1'b1);
    reset_and_release(2.5);
    repeat (20) @(posedge clk);
    calibrate("after a cut-short search", 6.0);

    // Random offsets over the whole range and random steps per side.
    for (int run = 0; run < 40; run++) begin
      set_comparators(320000, 1'b1);
      calibrate_twice($sformatf("random run %0d", run), (run % 2) ? 2.5 : 7.5);
    end

    // Centred (R12): equal 5 mV steps and a half step of exactly 2.5 mV; |th(c_off)| <= 2.5 mV. Ties first:
    // offsets on a half step, where the search must still end within half a step (and a delayed q lands just
    // before the edge, its overdrive being zero).
    set_comparators(0, 1'b0);
    offset_uv[0] = -2500;
    offset_uv[1] = 2500;
    offset_uv[2] = 12500;
    offset_uv[3] = -12500;
    offset_uv[4] = 7499;
    offset_uv[5] = -7501;
    offset_uv[6] = 1;
    calibrate_twice("centred ties", 2.5, 1'b1);
    for (int run = 0; run < 20; run++) begin
      set_comparators(310000, 1'b0);
      calibrate_twice($sformatf("centred run %0d", run), (run % 2) ? 2.5 : 7.5, 1'b1);
    end

    if (late_q == 0) fail("no delayed q landed within 0.5 ns of its sampling edge");
    wait (reset_test_done);
    $display("worst_residual_uv = %0d", worst_residual_uv);
    $display("late_q = %0d", late_q);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  // ---- Reset test (row logic_reset) --------------------------------------------------------------------
  logic            rst_t_n;         // x at power-up
  logic [6:0]      q_t = 'x;        // x whenever rst_t_n is low, random otherwise
  wire             cal_t, done_t;
  wire  [6:0]      sat_t;
  wire  [6:0][5:0] dp_t, dn_t;
  wire  [6:0]      hp_t, hn_t;
  bit              armed = 1'b0;     // from the power-up assertion of rst_t_n on
  integer          reset_seed = 11;

  hauvra_cal rdut (.clk(clk), .rst_n(rst_t_n), .q(q_t), .cal(cal_t), .done(done_t), .sat(sat_t), .dp(dp_t),
                   .dn(dn_t), .hp(hp_t), .hn(hn_t));

  task automatic check_known(input string where);
    if ((^{cal_t, done_t, sat_t, dp_t, dn_t, hp_t, hn_t}) === 1'bx) begin
      reset_unknowns++;
      if (reset_unknowns <= 20)
        $display("UNKNOWN at %t (%s): cal=%b done=%b sat=%b dp=%b dn=%b hp=%b hn=%b",
                 $realtime, where, cal_t, done_t, sat_t, dp_t, dn_t, hp_t, hn_t);
    end
  endtask

  always @(cal_t or done_t or sat_t or dp_t or dn_t or hp_t or hn_t) if (armed) #0.001 check_known("change");
  always @(posedge clk) if (armed) #0.1 check_known("rise");
  always @(negedge clk) if (armed) #0.1 check_known("fall");

  always @(negedge clk) #1 q_t = (rst_t_n === 1'b1) ? 7'($random(reset_seed)) : 'x;
  always @(negedge rst_t_n) q_t = 'x;

  initial begin
    #0.3 rst_t_n = 1'b0;                              // power-up: from x to 0
    #0.01 armed = 1'b1;
    check_known("power-up reset");
    repeat (3) @(posedge clk);
    #4.0 rst_t_n = 1'b1;
    repeat (20) @(posedge clk);                       // into the search
    #6.2 rst_t_n = 1'b0;                              // cut short, in the compare half
    repeat (2) @(posedge clk);
    #1.7 rst_t_n = 1'b1;
    repeat (DONE_CYCLE + 10) @(posedge clk);          // a whole calibration, to done and beyond
    #3.0 rst_t_n = 1'b0;                              // reset after done
    @(posedge clk) #8.0 rst_t_n = 1'b1;
    repeat (10) @(posedge clk);
    #9.5 rst_t_n = 1'b0;                              // 1 ns across the next rising edge
    #1.0 rst_t_n = 1'b1;
    repeat (DONE_CYCLE + 10) @(posedge clk);
    armed = 1'b0;
    reset_test_done = 1'b1;
  end

  initial begin
    #400000;
    $display("FAIL: bench timed out");
    $display("failures = %0d", failures + 1);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
