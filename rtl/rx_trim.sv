// ================================================================================================
// rx_trim.sv: offset trim of one sampler
// ================================================================================================
module rx_trim
  import ocapick_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       expire,      // the time-out has run out
  input  logic [3:0] dec,         // this sampler's four captured decisions
  output logic [6:0] code,        // code under test, then the result
  output logic       busy,
  output logic       pass,        // the last trim passed its check
  output logic [6:0] result       // its code, 0 when it failed
);

  localparam int NCOL  = (TRIM_VOTES + 3) / 4;           // cycles of votes a step
  localparam int STEP  = TRIM_SETTLE + NCOL;
  localparam int TW    = $clog2(STEP);
  localparam logic signed [7:0] LIMIT = 8'(TRIM_MAX - TRIM_GUARD - 1);   // largest |result|, 60
  localparam logic signed [7:0] CHECK = 8'(TRIM_CHECK);
  localparam logic [3:0] LAST_MASK = 4'((1 << (TRIM_VOTES - 4 * (NCOL - 1))) - 1);

  typedef enum logic [1:0] {S_IDLE, S_SEARCH, S_LOW, S_HIGH} state_t;
  state_t state;

  logic signed [7:0] lo, hi;      // majority 1 at lo, 0 at hi; -64 and +64 stand for the rails
  logic signed [7:0] cur;
  logic [TW-1:0]     t;
  logic [4:0]        ones;

  // ------------------------------------------------------------------------------ sign wait
  // A change of the sign bit moves the unit arrays' gate nodes between vdd and the trim's bias,
  // which settles far slower than the magnitude (doc/notes/sampler-trim-sign-settle.md). The
  // step's timer then stands for TRIM_SIGN_WAIT cycles, as it does at the start, where the bus
  // leaves whatever code the registers held.
  localparam int HW = $clog2(TRIM_SIGN_WAIT + 1);
  logic          sign_q;          // the code's sign a cycle ago
  logic [HW-1:0] hold;            // cycles of the sign wait left
  logic          flip;
  assign flip = (cur[7] != sign_q);

  // ------------------------------------------------------------------------------------ votes
  logic [3:0]        mask;
  logic [2:0]        fresh;       // this cycle's ones
  logic [4:0]        total;
  logic              step_end, vote1;
  logic signed [7:0] lo_n, hi_n, mid_n;
  logic              search_end, rail;

  assign mask     = (t == TW'(STEP - 1)) ? LAST_MASK : 4'hF;
  assign fresh    = 3'($countones(dec & mask));
  assign total    = ones + 5'(fresh);
  assign step_end = (t == TW'(STEP - 1));

  // The vote and the check's outcomes are kept for each count of this cycle's ones, from the
  // ones held (registered with them), and that count selects among them last.
  function automatic logic [9:0] outcomes(input logic [4:0] held);   // {all ones, majority 1}
    for (int c = 0; c < 5; c++) begin
      outcomes[c]     = (held + 5'(c) > 5'(TRIM_VOTES / 2));
      outcomes[5 + c] = (held + 5'(c) == 5'(TRIM_VOTES));
    end
  endfunction

  logic [4:0] above, all_ones;
  assign vote1 = above[fresh];

  // ------------------------------------------------------------------------ search over codes
  // Smallest code whose majority is 0 (threshold above zero), found as hi. The next bounds are
  // worked out for either vote from the registers and selected by the vote, which comes last.
  logic signed [7:0] mid1, mid0;
  logic              end1, end0, rail1, rail0;

  assign mid1  = (cur + hi) >>> 1;           // vote 1: lo moves to cur
  assign end1  = (hi - cur == 8'sd1);
  assign rail1 = (hi > LIMIT) || (hi < -LIMIT);
  assign mid0  = (lo + cur) >>> 1;           // vote 0: hi moves to cur
  assign end0  = (cur - lo == 8'sd1);
  assign rail0 = (cur > LIMIT) || (cur < -LIMIT);

  assign lo_n       = vote1 ? cur  : lo;
  assign hi_n       = vote1 ? hi   : cur;
  assign mid_n      = vote1 ? mid1 : mid0;
  assign search_end = vote1 ? end1 : end0;
  assign rail       = vote1 ? rail1 : rail0;

  // A failed check, or a search that ends within TRIM_GUARD codes of a rail (a stuck sampler or
  // data on the line), starts the whole search again.
  logic restart;
  always_comb
    case (state)
      S_SEARCH: restart = search_end && rail;
      S_LOW:    restart = !all_ones[fresh];
      S_HIGH:   restart = (ones != '0) || (fresh != '0);
      default:  restart = 1'b0;
    endcase

  assign code = trim_code(9'(cur));
  assign busy = (state != S_IDLE);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state  <= S_IDLE;
      sign_q <= 1'b0;
      hold   <= '0;
      lo     <= '0;
      hi     <= '0;
      cur    <= '0;
      t      <= '0;
      ones   <= '0;
      {all_ones, above} <= '0;
      pass   <= 1'b0;
      result <= '0;
    end else if (state == S_IDLE) begin
      sign_q <= 1'b0;
      if (start) begin
        state <= S_SEARCH;
        hold  <= HW'(TRIM_SIGN_WAIT);
        lo    <= -8'sd64;
        hi    <= 8'sd64;
        cur   <= '0;
        t     <= '0;
        ones  <= '0;
        {all_ones, above} <= '0;
        pass  <= 1'b0;
      end
    end else if (expire) begin
      state  <= S_IDLE;
      cur    <= '0;
      pass   <= 1'b0;
      result <= '0;
    end else begin
      sign_q <= cur[7];
      if (flip)
        hold <= HW'(TRIM_SIGN_WAIT - 1);
      else if (hold != '0)
        hold <= hold - 1'b1;

      if (!flip && hold == '0) begin
        t <= t + 1'b1;
        if (t >= TW'(TRIM_SETTLE)) begin
          ones              <= total;
          {all_ones, above} <= outcomes(total);
        end

        if (step_end) begin
          t    <= '0;
          ones <= '0;
          {all_ones, above} <= '0;
          if (restart) begin
            state <= S_SEARCH;
            lo    <= -8'sd64;
            hi    <= 8'sd64;
            cur   <= '0;
          end else
            case (state)
              S_SEARCH:
                if (!search_end) begin
                  lo  <= lo_n;
                  hi  <= hi_n;
                  cur <= mid_n;
                end else begin
                  state <= S_LOW;
                  hi    <= hi_n;
                  cur   <= hi_n - CHECK;
                end
              S_LOW: begin
                state <= S_HIGH;
                cur   <= hi + CHECK;
              end
              S_HIGH: begin
                state  <= S_IDLE;
                cur    <= hi;
                pass   <= 1'b1;
                result <= trim_code(9'(hi));
              end
              default: state <= S_IDLE;
            endcase
        end
      end
    end

endmodule
