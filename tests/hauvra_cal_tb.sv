`timescale 1ns/1ps
// Self-checking bench of hauvra_cal around a behavioural model of the seven comparators (architecture,
// section 7). Prints "failures = N" and "reset_unknowns = N"; both must be 0.
//
// Comparator model. With the inputs on vcm, comparator i decides q = 1 when its threshold
//   th_i(c, hp, hn) = offset_i + c * step_i(sign of c) + hn * half_n_i - hp * half_p_i
// is below zero, where c = dn - dp is the trim in force (a separate step for each side) and hp, hn are the half
// steps (R12: hp on s1 lowers the threshold by about half the s1 step, hn on s2 raises it). It decides while clk is low (at the falling edge)
// and holds q through the next high half, so the logic samples it at the following rising edge. Noise is
// bounded so that the majority of five is always right: of the first five decisions at one trim, two chosen
// at random are flipped. Everything else the logic should ignore is random: decisions in reset, in the two
// settling cycles after reset, and beyond the fifth decision at one trim. A logic that counts a vote of the
// wrong trim therefore picks up a wrong or random vote on top of the two flips, and soon fails.
//
// Checks: final dp/dn/sat against the same search run on the noiseless model; done rising exactly 38 cycles
// after the first rising edge that follows the reset release; cal = !done; dp and dn never both non-zero;
// the half step: none in the sign step (cycles 0..6), held against the trim's direction (hp when the sign step
// said q = 1, a positive trim; hn otherwise) from the bit-5 trial to the load of c_off (cycles 7..37), released
// at done (cycle 38 on), never both; the residual th(c_off) of the logic's result within its bound
// ([half_p - step_n, half_p) for a positive trim, [-half_n, step_p - half_n) for a negative one), which is
// +-step/2 when the steps are equal and the half step is exactly half of one ("centred" scenario); outputs
// changing only at a rising clk edge; trims held after done; reset values in reset, also when reset cuts a
// search short; no unknown output bit from the first reset on.

module hauvra_cal_tb;

  localparam int DONE_CYCLE = 38;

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
  bit     checking = 1'b0;           // set once the first reset has had its effect

  // Comparator parameters, in uV.
  integer offset_uv [7];
  integer step_p_uv [7];             // step for c < 0 (dp side)
  integer step_n_uv [7];             // step for c > 0 (dn side)
  integer half_p_uv [7];             // half step on s1 (hp): lowers the threshold
  integer half_n_uv [7];             // half step on s2 (hn): raises the threshold
  integer worst_residual_uv = 0;     // largest |th(c_off)| seen in the centred scenario

  // Cycle n starts at the n-th rising edge after the reset release (n = 0 first); -1 before it.
  integer cycle = -1;
  realtime last_rise = 0.0;
  integer done_cycle = -1;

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

  // The search of architecture section 7 on the noiseless model: final code and whether it was clipped.
  // The half step of steps 2..7 pushes against the trim: hp for a positive trim, hn for a negative one.
  task automatic expected(input integer i, output integer code, output bit clipped);
    bit     first;
    integer magnitude, trial;
    first = decide(i, 0, 1'b0, 1'b0);
    magnitude = 0;
    for (int b = 5; b >= 0; b--) begin
      trial = magnitude | (1 << b);
      if (decide(i, first ? trial : -trial, first, !first) == first) magnitude = trial;
    end
    code = (first ? magnitude : -magnitude) + 10 * (i - 3);
    clipped = (code > 63) || (code < -63);
    if (code > 63)  code = 63;
    if (code < -63) code = -63;
  endtask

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
    integer     code, a, b;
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
    end
    #1 q = next;                                      // latch decision delay, well inside the low half
  end

  // ---- Continuous checks -------------------------------------------------------------------------------
  task automatic check_outputs(input string where);
    // XOR reduction: x as soon as one bit is x or z ($isunknown of a concatenation misreads in Icarus 13).
    if ((^{cal, done, sat, dp, dn, hp, hn}) === 1'bx) begin
      reset_unknowns++;
      if (reset_unknowns <= 20) $display("UNKNOWN at %t (%s): cal=%b done=%b sat=%b dp=%b dn=%b hp=%b hn=%b",
                                          $realtime, where, cal, done, sat, dp, dn, hp, hn);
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

  // The half step in each cycle after a rising edge: none in the sign step (cycles 0..6), against the trim's
  // direction from the bit-5 trial to the load of c_off (7..37), released with the final code at done (38 on).
  task automatic check_half_step();
    bit want_p, want_n, first;
    if (rst_n !== 1'b1 || cycle < 0) return;
    for (int i = 0; i < 7; i++) begin
      first = sign_answer(i);
      if (cycle >= 7 && cycle <= 37) begin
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

  always @(posedge clk) if (checking) #0.1 begin
    check_outputs("rise");
    check_half_step();
  end
  always @(negedge clk) if (checking) #0.1 check_outputs("fall");

  // Trims move only at a rising edge while out of reset (the DACs settle during the reset half).
  always @(dp or dn or hp or hn or sat or cal or done)
    if (checking && rst_n === 1'b1 && $realtime != last_rise) fail("outputs changed away from a rising clk edge");

  always @(posedge done)
    if (checking) done_cycle = cycle;

  // ---- Scenarios ---------------------------------------------------------------------------------------
  // The half step is two units in series: about 0.48 of a step, from its own side's DAC (random_steps), or
  // exactly half of the 5 mV step.
  task automatic set_comparators(input integer spread_uv, input bit random_steps);
    for (int i = 0; i < 7; i++) begin
      offset_uv[i] = spread_uv == 0 ? 0 : ($random(seed) % spread_uv);
      step_p_uv[i] = random_steps ? 4000 + {$random(seed)} % 2001 : 5000;
      step_n_uv[i] = random_steps ? 4000 + {$random(seed)} % 2001 : 5000;
      half_p_uv[i] = random_steps ? step_p_uv[i] * 48 / 100 : step_p_uv[i] / 2;
      half_n_uv[i] = random_steps ? step_n_uv[i] * 48 / 100 : step_n_uv[i] / 2;
    end
  endtask

  // th(c_off) of the logic's result, with the half step released, against its bound (header). A c_off at the
  // end of the range (+-63) leaves an offset that the range can't reach, and is not judged.
  task automatic check_residual(input string name, input integer i, input bit centred);
    integer c_off, th;
    bit     first;
    c_off = integer'(dn[i]) - integer'(dp[i]) - 10 * (i - 3);
    if (sat[i] || c_off >= 63 || c_off <= -63) return;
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

  task automatic calibrate(input string name, input realtime release_ns, input bit centred = 1'b0);
    integer code;
    bit     clipped;
    logic [5:0] want_dp, want_dn;
    logic [6:0][5:0] held_dp, held_dn;
    done_cycle = -1;
    reset_and_release(release_ns);
    for (int n = 0; n < DONE_CYCLE + 10 && done !== 1'b1; n++) @(posedge clk);
    #0.1;                                             // all flip-flops of that edge updated
    if (done !== 1'b1) begin
      fail($sformatf("%s: done never rose", name));
    end else begin
      if (done_cycle != DONE_CYCLE)
        fail($sformatf("%s: done rose in cycle %0d, not %0d", name, done_cycle, DONE_CYCLE));
      for (int i = 0; i < 7; i++) begin
        expected(i, code, clipped);
        want_dp = code < 0 ? 6'(-code) : 6'd0;
        want_dn = code > 0 ? 6'(code) : 6'd0;
        if (dp[i] !== want_dp || dn[i] !== want_dn || sat[i] !== clipped)
          fail($sformatf("%s: comparator %0d (offset %0d uV): dp=%0d dn=%0d sat=%b, expected dp=%0d dn=%0d sat=%b",
                         name, i, offset_uv[i], dp[i], dn[i], sat[i], want_dp, want_dn, clipped));
        check_residual(name, i, centred);
      end
      held_dp = dp;
      held_dn = dn;
      repeat (20) @(posedge clk);                     // q random or flipped: nothing may move now
      if (dp !== held_dp || dn !== held_dn || done !== 1'b1 || cal !== 1'b0)
        fail($sformatf("%s: trims or flags moved after done", name));
    end
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    #0.5 rst_n = 1'b0;
    #0.5 checking = 1'b1;
    check_outputs("power-up reset");

    // All offsets zero: every sign negative, c_off = 0, the nominal codes alone.
    set_comparators(0, 1'b0);
    calibrate("zero offsets", 2.5);

    // Clipping on both ends: n = -30 with c_off near -40, n = +30 with c_off near +40.
    set_comparators(0, 1'b0);
    offset_uv[0] = 201000;
    offset_uv[6] = -198000;
    offset_uv[3] = 400000;                            // beyond the range: c_off = -63, no clip at n = 0
    calibrate("clipping", 7.5);

    // Reset in the middle of a search: reset values at once, then a full search again.
    set_comparators(300000, 1'b1);
    reset_and_release(2.5);
    repeat (20) @(posedge clk);
    calibrate("after a cut-short search", 6.0);

    // Random offsets over the whole range and random steps per side.
    for (int run = 0; run < 40; run++) begin
      set_comparators(320000, 1'b1);
      calibrate($sformatf("random run %0d", run), (run % 2) ? 2.5 : 7.5);
    end

    // Centred (R12): equal 5 mV steps and a half step of exactly 2.5 mV; |th(c_off)| <= 2.5 mV. Ties first:
    // offsets on a half step, where the search must still end within half a step.
    set_comparators(0, 1'b0);
    offset_uv[0] = -2500;
    offset_uv[1] = 2500;
    offset_uv[2] = 12500;
    offset_uv[3] = -12500;
    offset_uv[4] = 7499;
    offset_uv[5] = -7501;
    offset_uv[6] = 1;
    calibrate("centred ties", 2.5, 1'b1);
    for (int run = 0; run < 20; run++) begin
      set_comparators(310000, 1'b0);
      calibrate($sformatf("centred run %0d", run), (run % 2) ? 2.5 : 7.5, 1'b1);
    end

    $display("worst_residual_uv = %0d", worst_residual_uv);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  initial begin
    #200000;
    $display("FAIL: bench timed out");
    $display("failures = %0d", failures + 1);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
