// hauvra_cal: start-up offset calibration of the seven comparators, then their fixed trims
// (architecture, section 7).
//
// With cal = 1 the mux ties vip and vin to vcm, so q_i = 1 says that comparator i's threshold is below zero.
// Each comparator gets a sign-and-magnitude search over seven steps of five decisions, and keeps the majority
// of the five so that one noisy decision cannot flip a bit. All seven search at once.
//
// q captured first (R15). A decision near the threshold reaches q late in the compare half, close to the
// sampling edge. Each q[i] therefore goes into one plain flip-flop (q_r) at the clock's rise, and the votes, the
// majority and the one-sided coding work from q_r a cycle later: the only path from q is q -> q_r, and no logic
// sits between a late q and the trim registers.
//
// Cycle accounting. Cycle m starts at a rising clk edge; the comparator resets while clk is high and decides
// while it is low. The q of cycle m is captured in q_r at the edge that starts cycle m+1 and counted at the
// edge after (m+2). A trim loaded at edge E is used by the decisions of cycles E .. E+4, which are counted at
// E+2 .. E+6; at E+1, q_r holds the decision of cycle E-1, made with the trim before, and is dropped. The next
// trim is loaded at E+6 with the fifth vote, so a step takes six cycles: the decision of cycle E+5 (a sixth at
// the same trim) is never counted. With E0 the first rising edge after rst_n rises:
//   E0, E1    reset synchroniser; cycles 0 and 1 give vip and vin time to settle on vcm (trim 0)
//   E2        search starts; q_r holds its reset value, not counted
//   E3        q_r holds the q of cycle 1 (settling): dropped
//   E4..E8    step 1: sign at c = 0 (decisions of cycles 2..6)
//   E8        step 2 trial (bit 5) loaded with the half step; E9 drops, votes E10..E14; step k (2..7) loaded at
//             E(8 + 6(k-2)): bit 0 at E38, votes E40..E44 (decisions of cycles 38..42)
//   E44       c_off loaded (the search result, still with cal = 1 and the half step)
//   E45       c_off + n_i saturated, half step released; cal = 0, done = 1; trims held until reset
// done thus rises 45 cycles after E0 (0.45 us at 100 MHz): seven steps of six cycles, the two settling
// cycles and one to apply the nominal codes. Trims change only right after a rising edge, while the comparator
// is in reset; the DAC inputs then settle during the reset half.
//
// Trim code c in [-63, 63] is one-sided (architecture, section 2): c > 0 drives dn = c, c < 0 drives
// dp = |c|, c = 0 drives neither. Trial codes during the search follow the same rule.
//
// Half step (R12). Keeping a bit while q keeps the step-1 answer ends the search on the last code that has not
// crossed zero, so th(c_off) alone could lie anywhere in one whole step. Each DAC therefore has a half step
// (about step/2, two units in series): hp on s1 lowers the threshold, hn on s2 raises it. During the magnitude
// steps (2..7) the half step is held on the side that pushes the trial threshold back against the trim's
// direction, chosen by step 1:
//   positive trim (first = 1, dn active): hp = 1. A bit is kept while th(c) - step/2 < 0, so the search ends on
//     the largest c with th(c) < step/2, and th(c_off) lies in [-step/2, +step/2) once hp is released;
//   negative trim (first = 0, dp active): hn = 1. A bit is kept while th(c) + step/2 >= 0 (q stays 0), so the
//     search ends on the most negative c with th(c) >= -step/2, and th(c_off) lies in [-step/2, +step/2) too.
// The other way round (hn for a positive trim) would keep a bit only while th(c) < -step/2 and leave th(c_off)
// in [-3 step/2, -step/2): worse than no half step. Step 1 (the sign at c = 0) runs with no half step. The half
// step is loaded with the bit-5 trial (E8), held through the load of c_off (E44), and released at E45 together
// with the final code and done. hauvra/trimsearch.py follows the same rule.
//
// Every flip-flop, q_r included, is reset asynchronously, so all outputs are known as soon as rst_n is low.
// dp, dn, hp, hn, sat, cal and done come straight from flip-flops: they drive the DAC gates of the slices, where
// a glitch would move a bottom plate.

module hauvra_cal (
  input  logic            clk,
  input  logic            rst_n,   // asynchronous, active low
  input  logic [6:0]      q,       // comparator decisions, thermometer order
  output logic            cal,     // 1: mux on vcm, search running
  output logic            done,    // 1: trims final
  output logic [6:0]      sat,     // 1: c_off_i + n_i was clipped to +-63
  output logic [6:0][5:0] dp,      // s1 DAC bits of comparator i (lowers the threshold)
  output logic [6:0][5:0] dn,      // s2 DAC bits of comparator i (raises the threshold)
  output logic [6:0]      hp,      // s1 half step of comparator i (lowers the threshold by about step/2)
  output logic [6:0]      hn       // s2 half step of comparator i (raises the threshold by about step/2)
);

  typedef enum logic [2:0] {
    SETTLE = 3'd0,   // reset, and the first edge out of it (q_r not yet holding a decision)
    SIGN   = 3'd1,   // step 1
    BITS   = 3'd2,   // steps 2..7
    APPLY  = 3'd3,   // add the nominal codes
    HOLD   = 3'd4    // calibrated
  } phase_t;

  // Reset is asserted at once and released through two flip-flops on clk. Only this chain sees the raw
  // rst_n, so every other flip-flop leaves reset on a timed path and all of them in the same cycle. The two
  // stages double as the two settling cycles.
  logic [1:0] rsync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rsync <= 2'b00;
    else        rsync <= {rsync[0], 1'b1};
  wire rst_sync_n = rsync[1];

  // The decisions, captured at the clock's rise with nothing in front of the flip-flops (R15).
  logic [6:0] q_r;
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) q_r <= 7'd0;
    else             q_r <= q;

  phase_t     phase;
  logic [2:0] vote;    // slot of q_r at this edge: 0 the decision made with the trim before (dropped), 1..5 votes
  logic [5:0] probe;   // magnitude bit under trial; 0 after the last bit

  wire searching  = (phase == SIGN) || (phase == BITS);
  wire counting   = searching && (vote != 3'd0);
  wire window_end = searching && (vote == 3'd5);
  // Bit tried in the next step: bit 5 after the sign, then one lower each step, none after bit 0.
  wire [5:0] probe_next = (phase == SIGN) ? 6'b100000 : (probe >> 1);

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      phase <= SETTLE;
      vote  <= 3'd0;
      probe <= 6'd0;
      cal   <= 1'b1;
      done  <= 1'b0;
    end else begin
      case (phase)
        SETTLE: begin   // first edge out of reset; the next drops the q_r of the last settling cycle
          phase <= SIGN;
          vote  <= 3'd0;
        end
        SIGN, BITS:
          if (window_end) begin
            vote  <= 3'd0;
            probe <= probe_next;
            if (phase == BITS && probe == 6'b000001) phase <= APPLY;
            else                                      phase <= BITS;
          end else begin
            vote <= vote + 3'd1;
          end
        APPLY: begin
          phase <= HOLD;
          cal   <= 1'b0;
          done  <= 1'b1;
        end
        default: ;   // HOLD: trims frozen until the next reset
      endcase
    end

  // One-sided bits of a code given as sign (1: positive) and magnitude: {dp, dn}.
  function automatic logic [11:0] one_sided(input logic positive, input logic [5:0] magnitude);
    return positive ? {6'd0, magnitude} : {magnitude, 6'd0};
  endfunction

  for (genvar i = 0; i < 7; i++) begin : g_cmp
    // Nominal code n_i = 10*(i-3): threshold (i-3)*VDD/36 at VDD/360 a step (architecture, section 3).
    localparam logic signed [7:0] NOMINAL = 8'(10 * (i - 3));

    logic [2:0] ones;       // ones among the votes of this step so far (at most 4)
    logic       first;      // step-1 majority: 1 = threshold below zero, positive trim
    logic [5:0] magnitude;  // bits kept so far
    logic [5:0] dp_q, dn_q;
    logic       hp_q, hn_q;
    logic       sat_q;

    wire [2:0] votes    = ones + {2'b00, q_r[i]};
    wire       majority = (votes >= 3'd3);
    // A trial bit stays while q keeps the step-1 answer: the threshold has not yet crossed zero.
    wire       first_d  = (phase == SIGN) ? majority : first;
    wire [5:0] mag_d    = (phase == BITS && majority == first) ? (magnitude | probe) : magnitude;

    // c_off_i + n_i, in [-93, 93] before saturation.
    wire signed [7:0] offset_code = first ? $signed({2'b00, magnitude}) : -$signed({2'b00, magnitude});
    wire signed [7:0] sum         = offset_code + NOMINAL;
    wire              above       = (sum > 8'sd63);
    wire              below       = (sum < -8'sd63);
    wire signed [7:0] code        = above ? 8'sd63 : (below ? -8'sd63 : sum);
    wire        [7:0] code_abs    = code[7] ? 8'(-code) : 8'(code);

    always_ff @(posedge clk or negedge rst_sync_n)
      if (!rst_sync_n) begin
        ones      <= 3'd0;
        first     <= 1'b0;
        magnitude <= 6'd0;
        dp_q      <= 6'd0;
        dn_q      <= 6'd0;
        hp_q      <= 1'b0;
        hn_q      <= 1'b0;
        sat_q     <= 1'b0;
      end else if (searching) begin
        if (window_end) begin
          ones      <= 3'd0;
          first     <= first_d;
          magnitude <= mag_d;
          // Next trial; after bit 0 this is c_off itself.
          {dp_q, dn_q} <= one_sided(first_d, mag_d | probe_next);
          // Half step against the trim's direction, from the bit-5 trial on (held through c_off's load).
          hp_q <= first_d;
          hn_q <= !first_d;
        end else if (counting) begin
          ones <= votes;
        end
      end else if (phase == APPLY) begin
        {dp_q, dn_q} <= one_sided(!code[7], code_abs[5:0]);
        sat_q        <= above || below;
        hp_q         <= 1'b0;          // released with the final code, at done
        hn_q         <= 1'b0;
      end

    assign dp[i]  = dp_q;
    assign dn[i]  = dn_q;
    assign hp[i]  = hp_q;
    assign hn[i]  = hn_q;
    assign sat[i] = sat_q;
  end

endmodule
