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

  // ------------------------------------------------------------------------------------ votes
  logic [3:0]        mask;
  logic [4:0]        total;
  logic              step_end, vote1;
  logic signed [7:0] lo_n, hi_n, mid_n;
  logic              search_end, rail;

  assign mask     = (t == TW'(STEP - 1)) ? LAST_MASK : 4'hF;
  assign total    = ones + 5'($countones(dec & mask));
  assign step_end = (t == TW'(STEP - 1));
  assign vote1    = (total > 5'(TRIM_VOTES / 2));

  // ------------------------------------------------------------------------ search over codes
  // Smallest code whose majority is 0 (threshold above zero), found as hi.
  assign lo_n       = vote1 ? cur : lo;
  assign hi_n       = vote1 ? hi  : cur;
  assign mid_n      = (lo_n + hi_n) >>> 1;
  assign search_end = (hi_n - lo_n == 8'sd1);
  assign rail       = (hi_n > LIMIT) || (hi_n < -LIMIT);

  // A failed check, or a search that ends within TRIM_GUARD codes of a rail (a stuck sampler or
  // data on the line), starts the whole search again.
  logic restart;
  always_comb
    case (state)
      S_SEARCH: restart = search_end && rail;
      S_LOW:    restart = (total != 5'(TRIM_VOTES));
      S_HIGH:   restart = (total != '0);
      default:  restart = 1'b0;
    endcase

  assign code = trim_code(9'(cur));
  assign busy = (state != S_IDLE);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state  <= S_IDLE;
      lo     <= '0;
      hi     <= '0;
      cur    <= '0;
      t      <= '0;
      ones   <= '0;
      pass   <= 1'b0;
      result <= '0;
    end else if (state == S_IDLE) begin
      if (start) begin
        state <= S_SEARCH;
        lo    <= -8'sd64;
        hi    <= 8'sd64;
        cur   <= '0;
        t     <= '0;
        ones  <= '0;
        pass  <= 1'b0;
      end
    end else if (expire) begin
      state  <= S_IDLE;
      cur    <= '0;
      pass   <= 1'b0;
      result <= '0;
    end else begin
      t <= t + 1'b1;
      if (t >= TW'(TRIM_SETTLE)) ones <= total;

      if (step_end) begin
        t    <= '0;
        ones <= '0;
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

endmodule
