// rx_picker: the window after the first delimiter match, each path's edge counts, the choice of
// path, and the burst state that arms and disarms the searches.
//
// Timing, in ck250 cycles from the first match at cycle t (architecture.md, "Logic"):
//   t, t+1   the window of one word (16 UI): a path matching in it is a candidate; its offset is
//            latched at its match. Even's counts are taken at its match; odd's one cycle later,
//            from the history aged by one cycle (design-review.md, R3).
//   t+2      odd's counts for a match at t+1 are taken.
//   t+3      pick: among the matched paths the smallest |early - late|; a full tie goes to even.
//   t+4 ...  burst: the aligner streams the kept path's payload from the history.
// Counts: at each delimiter transition i (bit i != bit i+1), the other path's in-between sample
// equals the earlier bit (early) or the later bit (late). Between even samples n and n+1 lies odd
// sample n; between odd samples n and n+1 lies even sample n+1.
// The burst ends once burst_len words of payload have entered the kept path's history, or, with
// burst_len = 0, on a run of runmax zeros on the kept path; both are seen on the newest samples,
// ahead of the aligner, so the searches re-arm within a gap of runmax + 16 UI (the bench also
// passes a gap of runmax alone at runmax 32).
module rx_picker
  import ocapick_pkg::*;
(
  input  logic            clk,
  input  logic            rst_n,
  input  logic [HIST-1:0] h_e, h_o,         // histories, [0] the oldest
  input  logic            match_e, match_o,
  input  logic [2:0]      pos_e, pos_o,
  input  logic            run_end_e, run_end_o,
  input  logic [7:0]      burst_len,        // words; 0 = end on runmax zeros
  output logic            arm_en,           // idle: the searches may arm
  output logic            arm_set_e,        // the burst ends on the zero run: arm the paths
  output logic            arm_set_o,        //   whose own run reached runmax
  output logic            arm_clr,          // a burst is taken: disarm both searches
  output logic            win_open,         // pulse: the first match of a burst (cycle t)
  output logic            pick,             // pulse: the decision (cycle t+3)
  output logic            keep_odd,         // decision, valid with pick
  output logic [4:0]      sel,              // aligner's start index into the kept history
  output logic [3:0]      early_k, late_k,  // the kept path's counts, valid with pick
  output logic [1:0]      matched           // {odd, even} matched in the window, valid with pick
);

  localparam int BASE = HIST - NS - (DW - 1);   // delimiter bit 0 at h[BASE + p] at its match

  typedef enum logic [2:0] {S_IDLE, S_WIN, S_CNT, S_PICK, S_BURST} state_t;
  state_t state;

  logic       m_e, m_o;        // matched in this window
  logic       late_e, late_o;  // matched in the window's second cycle
  logic [2:0] p_e, p_o;        // alignment at the match
  logic       pend_o;          // odd's counts are due this cycle
  logic [3:0] ce, co;          // early counts (late = NTRANS - early)
  logic [3:0] ce_now, co_now;
  logic signed [12:0] rem;     // payload bits of the burst not yet in the history
  logic [4:0] sel_d;

  // Even at its match: odd sample n0+i at h_o[BASE + p + i].
  always_comb begin
    ce_now = '0;
    for (int i = 0; i < DW - 1; i++)
      if (TMASK[i] && (h_o[BASE + pos_e + i] == DELIM[i])) ce_now = ce_now + 4'd1;
  end

  // Odd one cycle after its match: even sample n0+i+1 at h_e[BASE + p + i + 1 - NS]. With the
  // default capture map those samples are there at odd's match already; a cycle later they still
  // are when a map takes the even nibbles a slot later than the odd ones.
  always_comb begin
    co_now = '0;
    for (int i = 0; i < DW - 1; i++)
      if (TMASK[i] && (h_e[BASE + p_o + i + 1 - NS] == DELIM[i])) co_now = co_now + 4'd1;
  end

  logic searching, take_e, take_o;
  assign searching = (state == S_IDLE) || (state == S_WIN);
  assign take_e    = searching && match_e && !m_e;
  assign take_o    = searching && match_o && !m_o;

  // The decision: distance of each path's counts from an even split, |2 early - NTRANS|.
  function automatic logic [4:0] spread(input logic [3:0] early);
    logic signed [5:0] v;
    v = 6'(2 * early) - 6'(NTRANS);
    spread = v[5] ? 5'(-v) : 5'(v);
  endfunction

  logic dec_odd;
  assign dec_odd = (m_e && m_o) ? (spread(co) < spread(ce)) : m_o;   // tie: even

  // Payload bit 0 lies at h[BASE + p + 16] at the match; the aligner reads from the first burst
  // cycle, 4 cycles after the window opened, so 3 or 2 cycles after the kept path's match.
  assign sel_d = dec_odd ? 5'(BASE + DW - 3 * NS + p_o - (late_o ? 0 : NS))
                         : 5'(BASE + DW - 3 * NS + p_e - (late_e ? 0 : NS));

  // A burst that ends on runmax zeros has just received the run that arms a search: a path
  // whose own run has reached runmax is armed with the end, so the next delimiter may follow
  // the run at once. After a burst of burst_len words, arming waits for runmax zeros.
  logic end_on_run;
  assign end_on_run = (state == S_BURST) && (burst_len == 8'd0) && (keep_odd ? run_end_o : run_end_e);
  assign arm_set_e = end_on_run && run_end_e;
  assign arm_set_o = end_on_run && run_end_o;
  assign arm_en  = (state == S_IDLE);
  assign arm_clr = pick;
  assign win_open = (state == S_IDLE) && (match_e || match_o);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= S_IDLE;
      m_e      <= 1'b0;  m_o    <= 1'b0;
      late_e   <= 1'b0;  late_o <= 1'b0;
      p_e      <= '0;    p_o    <= '0;
      pend_o   <= 1'b0;
      ce       <= '0;    co     <= '0;
      pick     <= 1'b0;
      keep_odd <= 1'b0;
      sel      <= '0;
      rem      <= '0;
      early_k  <= '0;    late_k <= '0;
      matched  <= '0;
    end else begin
      pick   <= 1'b0;
      pend_o <= take_o;
      if (take_e) begin
        m_e <= 1'b1; p_e <= pos_e; late_e <= (state == S_WIN); ce <= ce_now;
      end
      if (take_o) begin
        m_o <= 1'b1; p_o <= pos_o; late_o <= (state == S_WIN);
      end
      if (pend_o) co <= co_now;

      case (state)
        S_IDLE:  if (match_e || match_o) state <= S_WIN;
        S_WIN:   state <= S_CNT;
        S_CNT:   state <= S_PICK;
        S_PICK: begin
          state    <= S_BURST;
          pick     <= 1'b1;
          keep_odd <= dec_odd;
          sel      <= sel_d;
          // In the first burst cycle the history holds payload bits sel .. HIST-1.
          rem      <= 13'(16 * burst_len) - 13'(HIST) + 13'(sel_d);
          early_k  <= dec_odd ? co : ce;
          late_k   <= 4'(NTRANS) - (dec_odd ? co : ce);
          matched  <= {m_o, m_e};
          m_e <= 1'b0; m_o <= 1'b0;
        end
        S_BURST: begin
          rem <= rem - 13'(NS);
          if (burst_len != 8'd0 ? (rem <= 0) : end_on_run) state <= S_IDLE;
        end
        default: state <= S_IDLE;
      endcase
    end

endmodule
