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

  assign busy       = (state != S_IDLE);
  assign waiting    = (state == S_WAIT);
  assign measuring  = (state == S_PLUS) || (state == S_MINUS);
  assign test_other = measuring && other;
  assign settling   = measuring && (t < TW'(TRAIN_SETTLE));
  assign cb_out     = n;
  assign test_odd   = kept ^ other;

  // ------------------------------------------------------------------------ threshold shift
  // The tested path's two samplers (even: ck0, ck180; odd: ck90, ck270) move by +k or -k around
  // their trimmed codes, clipped at the rails; the other two keep theirs.
  logic signed [8:0] shift;
  assign shift = (state == S_PLUS) ? 9'(2 * j) : -9'(2 * j);

  for (genvar i = 0; i < 4; i++) begin : g_shift
    assign tr_out[7*i +: 7] = (measuring && (i % 2 == 1) == test_odd)
                              ? trim_code(9'(trim_value(tr_reg[7*i +: 7])) + shift)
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
  logic          at_zero, closed, path_end, to_other, code_end, to_minus, bisect;
  logic          ok_n, won_n;
  logic [JW:0]   lo_n, hi_n;
  logic [7:0]    m_code;           // this code's margin, at code_end
  logic          m_odd;            // the path that gave it

  assign phase_end = measuring && (t == TW'(PHASE - 1));
  assign bad       = err || fault;
  assign lost      = measuring && !in_burst;
  assign expire    = waiting && !(pick && train_b) && (count + 1'b1 >= limit);
  assign at_zero   = (state == S_PLUS) && (j == '0);   // +k and -k are the same threshold

  always_comb begin
    to_minus = 1'b0;
    lo_n     = lo;
    hi_n     = hi;
    ok_n     = ok;
    won_n    = won;
    closed   = 1'b0;
    if (phase_end) begin
      if (at_zero) begin
        if (!bad) begin
          lo_n  = '0;
          hi_n  = (JW+1)'(TRAIN_STEPS);
          ok_n  = 1'b1;
          won_n = won || other;
        end
      end else if (state == S_PLUS && !bad) to_minus = 1'b1;
      else begin
        if (bad) hi_n = {1'b0, j};
        else begin
          lo_n  = {1'b0, j};
          won_n = won || other;
        end
        closed = (hi_n - lo_n == 1);
      end
    end
  end

  // The other path is skipped when the kept path already reached the largest shift.
  assign path_end = phase_end && ((at_zero && bad) || closed);
  assign to_other = path_end && !other && !(ok_n && lo_n == (JW+1)'(TRAIN_STEPS - 1));
  assign code_end = path_end && !to_other;
  assign bisect   = phase_end && !to_minus && !path_end;
  assign m_code   = ok_n ? 8'(2 * lo_n) : MARGIN_FAIL;
  assign m_odd    = ok_n && (won_n ? !kept : kept);

  // ------------------------------------------------------------------------------ code kept
  // The centre of the codes whose margin lies within TRAIN_TIE of the largest, first to last,
  // rounded up to the larger boost, because the least boost loses the short channel's first bit
  // after the idle. A margin one step below the largest is the scan step or the window's noise
  // (doc/notes/logic-training-flat-margins.md), and a code that reads lower inside the window
  // does not split it (doc/notes/logic-training-short-tie.md). The window is taken from all
  // eight margins, because a larger margin read later can take in codes left out before.
  logic [63:0] m_all;              // the margins, this code's merged in at code_end
  logic [7:0]  odd_all;
  logic        any;                // a code passes at k = 0
  logic [2:0]  kept_code;

  function automatic logic [3:0] keep(input logic [63:0] m);   // {a code passes, the code}
    logic       pass;
    logic [5:0] top;
    logic [2:0] first, last;
    pass = 1'b0;
    top  = '0;
    for (int c = 0; c < 8; c++)
      if (!m[8*c + 7]) begin
        pass = 1'b1;
        if (m[8*c +: 6] > top) top = m[8*c +: 6];
      end

    first = '0;
    last  = '0;
    for (int c = 7; c >= 0; c--)
      if (!m[8*c + 7] && 7'(m[8*c +: 6]) + 7'(TRAIN_TIE) >= 7'(top)) first = 3'(c);
    for (int c = 0; c < 8; c++)
      if (!m[8*c + 7] && 7'(m[8*c +: 6]) + 7'(TRAIN_TIE) >= 7'(top)) last = 3'(c);
    keep = {pass, 3'((4'(first) + 4'(last) + 4'd1) >> 1)};
  endfunction

  always_comb begin
    m_all   = margin;
    odd_all = margin_odd;
    if (code_end) begin
      m_all[8*n +: 8] = m_code;
      odd_all[n]      = m_odd;
    end
  end

  assign {any, kept_code} = keep(m_all);
  assign best   = kept_code;
  assign odd    = odd_all[kept_code];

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
    end else case (state)
      S_IDLE:
        if (start) begin
          state      <= S_WAIT;
          count      <= '0;
          limit      <= CW'(timeout) * CW'(TIMEOUT_UNIT);
          cause      <= '0;
          margin     <= {8{MARGIN_NONE}};
          margin_odd <= '0;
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
        t <= t + 1'b1;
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
            j     <= JW'((lo_n + hi_n) >> 1);
          end else if (to_other) begin
            state <= S_PLUS;
            other <= 1'b1;
            j     <= ok_n ? JW'(lo_n + 1'b1) : '0;
            hi    <= (JW+1)'(TRAIN_STEPS);
          end else begin
            margin[8*n +: 8] <= m_code;
            margin_odd[n]    <= m_odd;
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
