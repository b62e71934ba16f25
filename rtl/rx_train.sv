// ================================================================================================
// rx_train.sv: CTLE boost training on a PRBS7 burst
// ================================================================================================
module rx_train
  import ocapick_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [7:0]  timeout,     // register, TIMEOUT_UNIT cycles a step
  input  logic        pick,
  input  logic        train_b,     // the burst picked is a training burst
  input  logic        keep_odd,
  input  logic        in_burst,
  input  logic        berr,        // the checker's error flag
  input  logic [27:0] tr_reg,      // trimmed codes
  output logic        busy,
  output logic        waiting,     // no training burst taken yet
  output logic        measuring,   // cb_out and tr_out are driven
  output logic [2:0]  cb_out,
  output logic [27:0] tr_out,
  output logic        done,        // the training ends at this edge: pass_n and best_n load
  output logic        pass_n,
  output logic [2:0]  best_n,
  output logic [2:0]  best,
  output logic        odd,         // the path it measured
  output logic [2:0]  cause,       // failed: {no code passes, burst ended, no delimiter}
  output logic [63:0] margin       // code n's margin in margin[8n +: 8], trim LSBs
);

  localparam int PHASE = TRAIN_SETTLE + TRAIN_WINDOW;
  localparam int TW    = $clog2(PHASE);
  localparam int JW    = $clog2(TRAIN_STEPS);
  localparam int CW    = $clog2(256 * TIMEOUT_UNIT);

  typedef enum logic [1:0] {S_IDLE, S_WAIT, S_PLUS, S_MINUS} state_t;
  state_t state;

  logic [2:0]    n;                // code under test
  logic [JW-1:0] j;                // half the threshold shift, k = 2j
  logic [JW:0]   lo, hi;           // k = 2 lo passes, k = 2 hi fails (hi = 32: never tested)
  logic [TW-1:0] t;
  logic          err;              // an error in this phase's window
  logic [CW-1:0] count;
  logic [CW-1:0] limit;
  logic          have;             // a code has passed at k = 0
  logic [JW-1:0] best_j;
  logic [2:0]    first_tied;       // first and last code of the best margin so far
  logic [2:0]    last_tied;

  assign busy      = (state != S_IDLE);
  assign waiting   = (state == S_WAIT);
  assign measuring = (state == S_PLUS) || (state == S_MINUS);
  assign cb_out    = n;

  // ------------------------------------------------------------------------ threshold shift
  // The kept path's two samplers (even: ck0, ck180; odd: ck90, ck270) move by +k or -k around
  // their trimmed codes, clipped at the rails; the other two keep theirs.
  logic signed [8:0] shift;
  assign shift = (state == S_PLUS) ? 9'(2 * j) : -9'(2 * j);

  for (genvar i = 0; i < 4; i++) begin : g_shift
    assign tr_out[7*i +: 7] = (measuring && (i % 2 == 1) == odd)
                              ? trim_code(9'(trim_value(tr_reg[7*i +: 7])) + shift)
                              : tr_reg[7*i +: 7];
  end

  // -------------------------------------------------------------------------------- decisions
  // Each code: k = 0 first, then a bisection over k = 2j between a passing lo and a failing hi.
  // A test at k > 0 passes when both the +k and the -k window are free of errors.
  logic          phase_end, bad, lost, expire;
  logic          code_end, to_minus, bisect;
  logic [JW:0]   lo_n, hi_n;
  logic [7:0]    m_code;           // this code's margin, at code_end
  logic          passed, better, equal;
  logic [2:0]    first_n, last_n;

  assign phase_end = measuring && (t == TW'(PHASE - 1));
  assign bad       = err || berr;
  assign lost      = measuring && !in_burst;
  assign expire    = waiting && !(pick && train_b) && (count + 1'b1 >= limit);

  always_comb begin
    code_end = 1'b0;
    to_minus = 1'b0;
    bisect   = 1'b0;
    lo_n     = lo;
    hi_n     = hi;
    m_code   = MARGIN_FAIL;
    if (phase_end) begin
      if (state == S_PLUS && j == '0) begin
        // k = 0: +k and -k are the same threshold, one window
        if (bad) code_end = 1'b1;
        else begin
          lo_n   = '0;
          hi_n   = (JW+1)'(TRAIN_STEPS);
          bisect = 1'b1;
        end
      end else if (state == S_PLUS && !bad) to_minus = 1'b1;
      else begin
        if (bad) hi_n = {1'b0, j};
        else     lo_n = {1'b0, j};
        bisect = 1'b1;
      end
      if (bisect && (hi_n - lo_n == 1)) begin
        bisect   = 1'b0;
        code_end = 1'b1;
        m_code   = 8'(2 * lo_n);
      end
    end
  end

  // ------------------------------------------------------------------------------ code kept
  // The centre of the best margin's codes, first to last, rounded up to the larger boost, because
  // the least boost loses the short channel's first bit after the idle. A code that reads lower
  // inside that window does not split it, since the opening varies smoothly with the boost
  // (doc/notes/logic-training-short-tie.md).
  assign passed   = code_end && (m_code != MARGIN_FAIL);
  assign better   = passed && (!have || 6'(m_code >> 1) > 6'(best_j));
  assign equal    = passed && have && 6'(m_code >> 1) == 6'(best_j);
  assign first_n  = better ? n : first_tied;
  assign last_n   = (better || equal) ? n : last_tied;
  assign best     = 3'((4'(first_tied) + 4'(last_tied) + 4'd1) >> 1);

  assign done   = (code_end && n == 3'd7) || lost || expire;
  assign pass_n = code_end && n == 3'd7 && (have || better) && !lost;
  assign best_n = 3'((4'(first_n) + 4'(last_n) + 4'd1) >> 1);

  // ------------------------------------------------------------------------------- sequence
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= S_IDLE;
      n          <= '0;
      j          <= '0;
      lo         <= '0;
      hi         <= '0;
      t          <= '0;
      err        <= 1'b0;
      count      <= '0;
      limit      <= '0;
      have       <= 1'b0;
      best_j     <= '0;
      first_tied <= '0;
      last_tied  <= '0;
      odd        <= 1'b0;
      cause      <= '0;
      margin     <= {8{MARGIN_NONE}};
    end else case (state)
      S_IDLE:
        if (start) begin
          state      <= S_WAIT;
          count      <= '0;
          limit      <= CW'(timeout) * CW'(TIMEOUT_UNIT);
          have       <= 1'b0;
          first_tied <= '0;
          last_tied  <= '0;
          cause      <= '0;
          margin     <= {8{MARGIN_NONE}};
        end

      S_WAIT: begin
        count <= count + 1'b1;
        if (pick && train_b) begin
          state <= S_PLUS;
          odd   <= keep_odd;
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
        if (t >= TW'(TRAIN_SETTLE) && berr) err <= 1'b1;
        if (lost) begin
          // A burst that ends during training leaves idle zeros, never a margin
          // (doc/design_review.rst, S2).
          state    <= S_IDLE;
          cause[1] <= 1'b1;
        end else if (phase_end) begin
          t   <= '0;
          err <= 1'b0;
          lo  <= lo_n;
          hi  <= hi_n;
          if (to_minus) state <= S_MINUS;
          else if (bisect) begin
            state <= S_PLUS;
            j     <= JW'((lo_n + hi_n) >> 1);
          end else begin
            margin[8*n +: 8] <= m_code;
            if (better) begin
              have   <= 1'b1;
              best_j <= JW'(m_code >> 1);
            end
            first_tied <= first_n;
            last_tied  <= last_n;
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
