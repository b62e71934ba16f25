// ================================================================================================
// rx_picker.sv: match window, edge counts, path choice, burst state
// ================================================================================================
module rx_picker
  import ocapick_pkg::*;
(
  input  logic            clk,
  input  logic            rst_n,
  input  logic [HIST-1:0] h_e, h_o,         // histories, [0] the oldest
  input  logic            match_e, match_o,
  input  logic [2:0]      pos_e, pos_o,
  input  logic            run_end_e, run_end_o,
  input  logic [7:0]      burst_len,        // register: words, 0 = end on runmax zeros
  input  logic [7:0]      runmax,           // register
  input  logic            abort,            // offset trim running: back to idle
  input  logic            train_wait,       // the next burst is a training burst
  input  logic            train_other,      // training: the path not kept is under test
  input  logic            train_settling,   //   and its samples still carry the last setting
  output logic            arm_en,           // idle: the searches may arm
  output logic            arm_set_e,        // the burst ended on a zero run: arm the paths
  output logic            arm_set_o,        //   whose own run reached runmax
  output logic            arm_clr,          // a burst is taken: disarm both searches
  output logic            win_open,         // pulse: the first match of a burst (cycle t)
  output logic            pick,             // pulse: the decision (cycle t+3)
  output logic            keep_odd,         // decision, valid with pick
  output logic [4:0]      sel,              // aligner's start index into the kept history
  output logic [3:0]      early_k, late_k,  // the kept path's counts, valid with pick
  output logic [1:0]      matched,          // {odd, even} matched in the window, valid with pick
  output logic            in_burst,
  output logic            ended,            // pulse: the burst ended
  output logic [7:0]      len_b,            // burst-local copies, taken at the pick
  output logic [7:0]      runmax_b,
  output logic            train_b,          // this burst is a training burst
  output logic [7:0]      runmax_s          // zero run for the searches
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
  logic [7:0] len_d;

  // ------------------------------------------------------------------------------ edge counts
  // Even at its match: odd sample n0+i at h_o[BASE + p + i].
  always_comb begin
    ce_now = '0;
    for (int i = 0; i < DW - 1; i++)
      if (TMASK[i] && (h_o[BASE + pos_e + i] == DELIM[i])) ce_now = ce_now + 4'd1;
  end

  // Odd one cycle after its match: even sample n0+i+1 at h_e[BASE + p + i + 1 - NS]. The odd
  // path's last in-between sample may come in the next word, so its counts wait a cycle
  // (doc/design_review.rst, R3).
  always_comb begin
    co_now = '0;
    for (int i = 0; i < DW - 1; i++)
      if (TMASK[i] && (h_e[BASE + p_o + i + 1 - NS] == DELIM[i])) co_now = co_now + 4'd1;
  end

  logic searching, take_e, take_o;
  assign searching = (state == S_IDLE) || (state == S_WIN);
  assign take_e    = searching && match_e && !m_e;
  assign take_o    = searching && match_o && !m_o;

  // ---------------------------------------------------------------------------------- decision
  // distance of a path's counts from an even split, |2 early - NTRANS|
  function automatic logic [4:0] spread(input logic [3:0] early);
    logic signed [5:0] v;
    v = 6'(2 * early) - 6'(NTRANS);
    spread = v[5] ? 5'(-v) : 5'(v);
  endfunction

  logic dec_odd;
  assign dec_odd = (m_e && m_o) ? (spread(co) < spread(ce)) : m_o;   // tie: even

  // Payload bit 0 lies at h[BASE + p + 16] at the match; the aligner reads from the first burst
  // cycle, 3 or 2 cycles after the kept path's match.
  assign sel_d = dec_odd ? 5'(BASE + DW - 3 * NS + p_o - (late_o ? 0 : NS))
                         : 5'(BASE + DW - 3 * NS + p_e - (late_e ? 0 : NS));

  // A training burst ends on its zero run only (doc/registers.rst).
  assign len_d = train_wait ? 8'd0 : burst_len;

  // ---------------------------------------------------------------------------------- burst end
  // A training burst's tested samplers are moved off their thresholds and may read long zero
  // runs, so its end is taken on the path not under test, whose samplers keep their trimmed codes.
  // That path may sample on the crossings, where PRBS7's runs of 6 zeros read as up to 8, so its
  // run must reach TRAIN_RUNMAX at least. The floor starts with the window, because the run_end
  // that the first burst cycle reads was registered before the pick
  // (doc/notes/logic-training-burst-end.md).
  logic [7:0] run_lim;
  logic       train_run;
  assign run_lim   = in_burst ? runmax_b : runmax;
  assign train_run = in_burst ? train_b : (train_wait && state != S_IDLE);
  assign runmax_s  = (train_run && run_lim < 8'(TRAIN_RUNMAX)) ? 8'(TRAIN_RUNMAX) : run_lim;

  // The watched path changes with the path under test. Its run is ignored while the training
  // settles, because its newest samples may still have been taken at a shifted threshold
  // (doc/notes/logic-training-watch-hold.md).
  logic run_kept, run_watch, end_on_run;
  assign run_kept   = keep_odd ? run_end_o : run_end_e;
  assign run_watch  = ((keep_odd ^ train_other) ? run_end_e : run_end_o) && !train_settling;
  assign end_on_run = (state == S_BURST) && (len_b == 8'd0) && (train_b ? run_watch : run_kept);

  // A path whose own run has reached runmax is armed with the end, so the next delimiter may
  // follow the run at once. After a burst of len_b words, arming waits for runmax zeros.
  assign arm_set_e = end_on_run && run_end_e;
  assign arm_set_o = end_on_run && run_end_o;
  assign arm_en    = (state == S_IDLE);
  assign arm_clr   = pick;
  assign win_open  = (state == S_IDLE) && (match_e || match_o) && !abort;
  assign in_burst  = (state == S_BURST);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= S_IDLE;
      m_e      <= 1'b0;  m_o    <= 1'b0;
      late_e   <= 1'b0;  late_o <= 1'b0;
      p_e      <= '0;    p_o    <= '0;
      pend_o   <= 1'b0;
      ce       <= '0;    co     <= '0;
      pick     <= 1'b0;
      ended    <= 1'b0;
      keep_odd <= 1'b0;
      sel      <= '0;
      rem      <= '0;
      early_k  <= '0;    late_k <= '0;
      matched  <= '0;
      len_b    <= '0;
      runmax_b <= RUNMAX_RESET;
      train_b  <= 1'b0;
    end else if (abort) begin
      state  <= S_IDLE;
      m_e    <= 1'b0;  m_o <= 1'b0;
      pend_o <= 1'b0;
      pick   <= 1'b0;
      ended  <= (state == S_BURST);
    end else begin
      pick   <= 1'b0;
      ended  <= 1'b0;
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
          // The copies end this burst; a register written from now on acts on the next one
          // (doc/design_review.rst, L4). The history already holds payload bits sel .. HIST-1.
          len_b    <= len_d;
          runmax_b <= runmax;
          train_b  <= train_wait;
          rem      <= 13'(16 * len_d) - 13'(HIST) + 13'(sel_d);
          early_k  <= dec_odd ? co : ce;
          late_k   <= 4'(NTRANS) - (dec_odd ? co : ce);
          matched  <= {m_o, m_e};
          m_e <= 1'b0; m_o <= 1'b0;
        end
        S_BURST: begin
          rem <= rem - 13'(NS);
          if (len_b != 8'd0 ? (rem <= 0) : end_on_run) begin
            state <= S_IDLE;
            ended <= 1'b1;
          end
        end
        default: state <= S_IDLE;
      endcase
    end

endmodule
