// ================================================================================================
// rx_train.sv: CTLE boost training on both paths, PRBS7 burst
// ================================================================================================
module rx_train
  import ocapick_pkg::*;
(
  input  logic            clk,
  input  logic            rst_n,
  input  logic            start,
  input  logic [7:0]      timeout,     // register, TIMEOUT_UNIT cycles a step
  input  logic            pick,
  input  logic            train_b,     // the burst picked is a training burst
  input  logic            keep_odd,
  input  logic            in_burst,
  input  logic [NS+6:0]   raw_e,       // each path's newest 15 samples, [0] the oldest
  input  logic [NS+6:0]   raw_o,
  input  logic [27:0]     tr_reg,      // trimmed codes
  output logic            busy,
  output logic            waiting,     // no training burst taken yet
  output logic            measuring,   // cb_out and tr_out are driven
  output logic            test_other,  // the path not kept is under test
  output logic            settling,    // the samples still carry the last setting
  output logic [2:0]      cb_out,
  output logic [27:0]     tr_out,
  output logic            done,        // the training ends at this edge: pass_n and best_n load
  output logic            pass_n,
  output logic [2:0]      best_n,
  output logic [2:0]      best,
  output logic            odd,         // the path that gave the kept code's margin
  output logic [2:0]      cause,       // failed: {no code passes, burst ended, no delimiter}
  output logic [63:0]     margin,      // code n's margin in margin[8n +: 8], trim LSBs
  output logic [7:0]      margin_odd   // bit n: the odd path gave code n's margin
);

  localparam int PHASE = TRAIN_SETTLE + TRAIN_WINDOW;
  localparam int TW    = $clog2(PHASE);
  localparam int JW    = $clog2(TRAIN_STEPS);
  localparam int CW    = $clog2(256 * TIMEOUT_UNIT);

  typedef enum logic [1:0] {S_IDLE, S_WAIT, S_PLUS, S_MINUS} state_t;
  state_t state;

  logic [2:0]    n;                // code under test
  logic          kept;             // the path kept at the pick (1 odd)
  logic          other;            // the path not kept is under test
  logic          won;              // the path not kept passed a test of this code
  logic          ok;               // a path of this code passed at k = 0
  logic [JW-1:0] j;                // half the threshold shift, k = 2j
  logic [JW:0]   lo, hi;           // k = 2 lo passes, k = 2 hi fails (hi = 32: never tested)
  logic [TW-1:0] t;
  logic          err;              // an error in this phase's window
  logic [CW-1:0] count;
  logic [CW-1:0] limit;
  logic          test_odd;         // the path under test (1 odd)

  // A change of a sampler's sign bit settles far slower than its magnitude
  // (doc/notes/sampler-trim-sign-settle.md): the phase's timer stands for TRAIN_SIGN_WAIT
  // cycles after the bus changes a sign.
  localparam int HW = $clog2(TRAIN_SIGN_WAIT + 1);
  logic [3:0]    sign_q;           // the bus's sign bits a cycle ago
  logic [HW-1:0] hold;             // cycles of the sign wait left
  logic          flip;

  assign busy       = (state != S_IDLE);
  assign waiting    = (state == S_WAIT);
  assign measuring  = (state == S_PLUS) || (state == S_MINUS);
  assign test_other = measuring && other;
  assign settling   = measuring && (t < TW'(TRAIN_SETTLE));   // t stands during a sign wait
  assign cb_out     = n;
  assign test_odd   = kept ^ other;

  // ------------------------------------------------------------------------ threshold shift
  // The tested path's two samplers (even: ck0, ck180; odd: ck90, ck270) move by +k or -k around
  // their trimmed codes, clipped at the rails; the other two keep theirs. The shifted codes are
  // registered and reach the samplers a cycle after the phase that sets them, well inside
  // TRAIN_SETTLE, because the adder and clip behind the state do not fit the trim outputs'
  // budget at the slow corner (doc/notes/flow-train-trim-outputs.md).
  logic signed [8:0] shift;
  logic              shifting;     // the last cycle's phase shifted the tested path
  logic              shift_odd;
  logic [27:0]       shifted;
  assign shift = (state == S_PLUS) ? 9'(2 * j) : -9'(2 * j);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      shifting  <= 1'b0;
      shift_odd <= 1'b0;
      shifted   <= '0;
    end else begin
      shifting  <= measuring;
      shift_odd <= test_odd;
      for (int i = 0; i < 4; i++)
        shifted[7*i +: 7] <= trim_code(9'(trim_value(tr_reg[7*i +: 7])) + shift);
    end

  for (genvar i = 0; i < 4; i++) begin : g_shift
    assign tr_out[7*i +: 7] = (shifting && (i % 2 == 1) == shift_odd) ? shifted[7*i +: 7]
                                                                       : tr_reg[7*i +: 7];
  end

  // --------------------------------------------------------------------------- PRBS7 check
  // Self-synchronising on the tested path's raw samples, so neither path needs the aligner:
  // s[n] = s[n-6] xor s[n-7] on the newest 8 samples of the history. PRBS7 holds no run of 7
  // zeros, so such a run fails too, and an all-zero line (a burst that ended, a threshold above
  // the eye) never passes (doc/design_review.rst, S2).
  function automatic logic prbs_fault(input logic [NS+6:0] s);   // s[0] the oldest
    prbs_fault = 1'b0;
    for (int k = 7; k < NS + 7; k++)
      if ((s[k] ^ s[k-6] ^ s[k-7]) || s[k -: 7] == '0) prbs_fault = 1'b1;
  endfunction

  logic fault;                     // the previous cycle's newest samples fail the check
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) fault <= 1'b0;
    else        fault <= prbs_fault(test_odd ? raw_o : raw_e);

  // -------------------------------------------------------------------------------- decisions
  // Each code: the kept path, k = 0 first, then a bisection over k = 2j between a passing lo and
  // a failing hi; then the other path, which only has to beat the kept path's margin, so its
  // first test is at lo + 1 (or at k = 0 when the kept path failed there) and it bisects upward
  // from a pass. A test at k > 0 passes when both the +k and the -k window are free of errors.
  logic          phase_end, bad, lost, expire;
  logic          at_zero, path_end, to_other, code_end, to_minus, bisect;
  logic          ok_n, won_n;
  logic [JW:0]   lo_n, hi_n;
  logic [7:0]    m_code;           // this code's margin, at code_end
  logic          m_odd;            // the path that gave it

  assign phase_end = measuring && (t == TW'(PHASE - 1));
  assign flip      = measuring && ({tr_out[27], tr_out[20], tr_out[13], tr_out[6]} != sign_q);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sign_q <= '0;
      hold   <= '0;
    end else begin
      sign_q <= {tr_out[27], tr_out[20], tr_out[13], tr_out[6]};
      if (flip)
        hold <= HW'(TRAIN_SIGN_WAIT - 1);
      else if (hold != '0)
        hold <= hold - 1'b1;
    end
  assign bad       = err || fault;
  assign lost      = measuring && !in_burst;
  assign expire    = waiting && !(pick && train_b) && (count + 1'b1 >= limit);
  assign at_zero   = (state == S_PLUS) && (j == '0);   // +k and -k are the same threshold

  // A phase's outcome, {to_minus, closed, ok, won, lo, hi}, on the error flag; every other
  // input is steady through the phase.
  localparam int SW = 2 * JW + 6;

  function automatic logic [SW-1:0] step(input logic bad_in, input logic at_zero_in,
                                         input logic plus, input logic ok_in, input logic won_in,
                                         input logic other_in, input logic [JW:0] lo_in,
                                         input logic [JW:0] hi_in, input logic [JW-1:0] j_in);
    logic        to_minus_s, closed_s, ok_s, won_s;
    logic [JW:0] lo_s, hi_s;
    to_minus_s = 1'b0;
    closed_s   = 1'b0;
    ok_s       = ok_in;
    won_s      = won_in;
    lo_s       = lo_in;
    hi_s       = hi_in;
    if (at_zero_in) begin
      if (!bad_in) begin
        lo_s  = '0;
        hi_s  = (JW+1)'(TRAIN_STEPS);
        ok_s  = 1'b1;
        won_s = won_in || other_in;
      end
    end else if (plus && !bad_in) to_minus_s = 1'b1;
    else begin
      if (bad_in) hi_s = {1'b0, j_in};
      else begin
        lo_s  = {1'b0, j_in};
        won_s = won_in || other_in;
      end
      closed_s = (hi_s - lo_s == 1);
    end
    step = {to_minus_s, closed_s, ok_s, won_s, lo_s, hi_s};
  endfunction

  // The phase's decisions are registered for either flag in g_flag below (stage A, steady from
  // the phase's second cycle) and selected by the flag at the phase's end.
  localparam int DW_A = 2 * JW + 2 * (JW + 1) + 5;   // {to_minus, path_end, to_other, ok, won,
                                                     //  lo, hi, j to bisect, j for the other}
  logic [2*DW_A-1:0] dec_k;
  logic              to_minus_p, path_end_p, to_other_p;
  logic [JW-1:0]     j_bisect, j_other;
  logic [1:0]        code_odd_k;
  logic [15:0]       code_m_k;

  assign {to_minus_p, path_end_p, to_other_p, ok_n, won_n, lo_n, hi_n, j_bisect, j_other} =
    bad ? dec_k[DW_A +: DW_A] : dec_k[0 +: DW_A];

  assign to_minus = phase_end && to_minus_p;
  assign path_end = phase_end && path_end_p;
  assign to_other = phase_end && to_other_p;
  assign code_end = path_end && !to_other;
  assign bisect   = phase_end && !to_minus && !path_end;
  assign m_code   = bad ? code_m_k[15:8] : code_m_k[7:0];
  assign m_odd    = bad ? code_odd_k[1]  : code_odd_k[0];

  // ------------------------------------------------------------------------------ code kept
  // The centre of the codes whose margin lies within TRAIN_TIE of the largest, first to last,
  // rounded up to the larger boost, because the least boost loses the short channel's first bit
  // after the idle. A margin one step below the largest is the scan step or the window's noise
  // (doc/notes/logic-training-flat-margins.md), and a code that reads lower inside the window
  // does not split it (doc/notes/logic-training-short-tie.md). The window is taken from all
  // eight margins, because a larger margin read later can take in codes left out before.
  //
  // The choice over eight margins is too deep for one cycle at the slow corner. Every input of
  // a phase's decisions but the error flag is steady through the phase (PHASE cycles), so the
  // choice is made for both values of the flag in five registered stages and selected at the
  // phase's end (doc/notes/flow-train-keep-path.md). Code n's own margin is still MARGIN_NONE
  // (and its margin_odd bit 0) until code n ends, so the phase's margin is merged in by OR.
  function automatic logic [5:0] larger(input logic [5:0] a, input logic [5:0] b);
    larger = (a > b) ? a : b;
  endfunction

  function automatic logic [5:0] passing(input logic [7:0] m);   // a passing margin, else 0
    passing = m[7] ? 6'd0 : m[5:0];
  endfunction

  function automatic logic near(input logic [7:0] m, input logic [5:0] top);   // in the window
    near = !m[7] && 7'(m[5:0]) + 7'(TRAIN_TIE) >= 7'(top);
  endfunction

  function automatic logic [2:0] centre(input logic [7:0] codes);   // of the first and last
    logic [2:0] first, last;
    first = '0;
    last  = '0;
    for (int c = 7; c >= 0; c--) if (codes[c]) first = 3'(c);
    for (int c = 0; c < 8; c++)  if (codes[c]) last  = 3'(c);
    centre = 3'((4'(first) + 4'(last) + 4'd1) >> 1);
  endfunction

  // the largest margin of the codes ended, in two stages (pairs, then the rest)
  logic [23:0] top_pairs;
  logic [5:0]  top_m;
  logic        any_m;              // one of them passes at k = 0
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      top_pairs <= '0;
      top_m     <= '0;
      any_m     <= 1'b0;
    end else begin
      for (int c = 0; c < 4; c++)
        top_pairs[6*c +: 6] <= larger(passing(margin[16*c +: 8]), passing(margin[16*c + 8 +: 8]));
      top_m <= larger(larger(top_pairs[5:0], top_pairs[11:6]),
                      larger(top_pairs[17:12], top_pairs[23:18]));
      any_m <= 1'b0;
      for (int c = 0; c < 8; c++) if (!margin[8*c + 7]) any_m <= 1'b1;
    end

  logic [1:0] any_k, odd_k;        // the choice for either flag
  logic [5:0] code_k;              // {flag 1, flag 0}

  for (genvar b = 0; b < 2; b++) begin : g_flag
    logic        to_minus_c, closed_c, ok_c, won_c, path_end_c, to_other_c;
    logic [JW:0] lo_c, hi_c;
    logic        end_a, odd_a;     // stage A: this phase's margin
    logic [7:0]  code_a;
    logic [5:0]  top_c;            // stage B: the largest with it
    logic [7:0]  window, odd_b;
    logic [7:0]  window_r, odd_br; // stage C: the codes in the window
    logic        any_c;
    logic [2:0]  kept_c;
    logic        any_r, odd_r;     // stage D: the code kept
    logic [2:0]  code_r;

    logic [DW_A-1:0] dec_a;

    // The other path is skipped when the kept path already reached the largest shift.
    assign {to_minus_c, closed_c, ok_c, won_c, lo_c, hi_c} =
      step(1'(b), at_zero, state == S_PLUS, ok, won, other, lo, hi, j);
    assign path_end_c = (at_zero && b == 1) || closed_c;
    assign to_other_c = path_end_c && !other && !(ok_c && lo_c == (JW+1)'(TRAIN_STEPS - 1));

    for (genvar c = 0; c < 8; c++) begin : g_code
      assign window[c] = near(margin[8*c +: 8], top_c)
                         || (end_a && n == 3'(c) && near(code_a, top_c));
      assign odd_b[c]  = margin_odd[c] || (end_a && n == 3'(c) && odd_a);
    end
    assign kept_c = centre(window_r);

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        dec_a  <= '0;
        end_a  <= 1'b0;
        code_a <= '0;
        odd_a  <= 1'b0;
        top_c    <= '0;
        window_r <= '0;
        odd_br   <= '0;
        any_c    <= 1'b0;
        any_r    <= 1'b0;
        code_r   <= '0;
        odd_r    <= 1'b0;
      end else begin
        dec_a  <= {to_minus_c, path_end_c, to_other_c, ok_c, won_c, lo_c, hi_c,
                   JW'((lo_c + hi_c) >> 1), ok_c ? JW'(lo_c + 1'b1) : JW'(0)};
        end_a  <= path_end_c && !to_other_c;
        code_a <= ok_c ? 8'(2 * lo_c) : MARGIN_FAIL;
        odd_a  <= ok_c && (won_c ? !kept : kept);
        top_c    <= larger(top_m, (end_a && !code_a[7]) ? code_a[5:0] : 6'd0);
        window_r <= window;
        odd_br   <= odd_b;
        any_c    <= any_m || (end_a && !code_a[7]);
        any_r    <= any_c;
        code_r   <= kept_c;
        odd_r    <= odd_br[kept_c];
      end

    assign dec_k[DW_A*b +: DW_A] = dec_a;
    assign code_m_k[8*b +: 8]    = code_a;
    assign code_odd_k[b]         = odd_a;
    assign any_k[b]         = any_r;
    assign odd_k[b]         = odd_r;
    assign code_k[3*b +: 3] = code_r;
  end

  logic       any, kept_odd;
  logic [2:0] kept_code;
  assign any       = bad ? any_k[1]     : any_k[0];
  assign kept_code = bad ? code_k[5:3]  : code_k[2:0];
  assign kept_odd  = bad ? odd_k[1]     : odd_k[0];

  assign done   = (code_end && n == 3'd7) || lost || expire;
  assign pass_n = code_end && n == 3'd7 && any && !lost;
  assign best_n = kept_code;

  // ------------------------------------------------------------------------------- sequence
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= S_IDLE;
      n          <= '0;
      kept       <= 1'b0;
      other      <= 1'b0;
      won        <= 1'b0;
      ok         <= 1'b0;
      j          <= '0;
      lo         <= '0;
      hi         <= '0;
      t          <= '0;
      err        <= 1'b0;
      count      <= '0;
      limit      <= '0;
      cause      <= '0;
      margin     <= {8{MARGIN_NONE}};
      margin_odd <= '0;
      best       <= '0;
      odd        <= 1'b0;
    end else case (state)
      S_IDLE:
        if (start) begin
          state      <= S_WAIT;
          count      <= '0;
          limit      <= CW'(timeout) * CW'(TIMEOUT_UNIT);
          cause      <= '0;
          margin     <= {8{MARGIN_NONE}};
          margin_odd <= '0;
          best       <= '0;
          odd        <= 1'b0;
        end

      S_WAIT: begin
        count <= count + 1'b1;
        if (pick && train_b) begin
          state <= S_PLUS;
          kept  <= keep_odd;
          other <= 1'b0;
          won   <= 1'b0;
          ok    <= 1'b0;
          n     <= '0;
          j     <= '0;
          t     <= '0;
          err   <= 1'b0;
        end else if (expire) begin
          state    <= S_IDLE;
          cause[0] <= 1'b1;
        end
      end

      default: begin
        if (!flip && hold == '0) t <= t + 1'b1;
        if (t >= TW'(TRAIN_SETTLE) && fault) err <= 1'b1;
        if (lost) begin
          // A burst that ends during training leaves idle zeros, never a margin
          // (doc/design_review.rst, S2).
          state    <= S_IDLE;
          other    <= 1'b0;
          cause[1] <= 1'b1;
        end else if (phase_end) begin
          t   <= '0;
          err <= 1'b0;
          lo  <= lo_n;
          hi  <= hi_n;
          ok  <= ok_n;
          won <= won_n;
          if (to_minus) state <= S_MINUS;
          else if (bisect) begin
            state <= S_PLUS;
            j     <= j_bisect;
          end else if (to_other) begin
            state <= S_PLUS;
            other <= 1'b1;
            j     <= j_other;
            hi    <= (JW+1)'(TRAIN_STEPS);
          end else begin
            margin[8*n +: 8] <= m_code;
            margin_odd[n]    <= m_odd;
            best             <= kept_code;
            odd              <= kept_odd;
            other            <= 1'b0;
            won              <= 1'b0;
            ok               <= 1'b0;
            if (n == 3'd7) begin
              state    <= S_IDLE;
              cause[2] <= !pass_n;
            end else begin
              state <= S_PLUS;
              n     <= n + 1'b1;
              j     <= '0;
            end
          end
        end
      end
    endcase

endmodule
