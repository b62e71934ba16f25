// ================================================================================================
// rx_logic.sv: Ocapick receive logic at ck250, top
// ================================================================================================
module rx_logic
  import ocapick_pkg::*;
(
  input  logic        clk,          // ck250 from div4
  input  logic        rst_n,        // asynchronous assert, released synchronously upstream
  input  logic [15:0] d,            // deser outputs, d[4i+j] = deser i's qj
  input  logic [4:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,        // one cycle after addr
  output logic [2:0]  tc,           // termination trim
  output logic [2:0]  cb,           // CTLE boost
  output logic [27:0] tr,           // sampler i: tr[7i+6:7i], bit 7i+6 the sign
  output logic [15:0] word,         // word[0] = the first payload bit of the word
  output logic        word_valid,   // high for the 125 MHz period that carries a new word
  output logic        ck125,        // word and word_valid change as ck125 falls
  output logic        locked,       // a burst is being delivered
  output logic        path_odd,     // path of the last burst taken (0 even, 1 odd)
  output logic [1:0]  matched,      // {odd, even} matched in the last burst's window
  output logic [3:0]  early,        // the kept path's counts at its delimiter transitions
  output logic [3:0]  late,
  output logic        cal_busy,
  output logic [3:0]  cal_fail,
  output logic        train_busy,
  output logic        train_fail
);

  // ------------------------------------------------------------------------------- data path
  logic [15:0]     dq;
  logic [NS-1:0]   even_s, odd_s;
  logic [HIST-1:0] h_e, h_o;
  logic            armed_e, armed_o, match_e, match_o, run_end_e, run_end_o;
  logic [2:0]      pos_e, pos_o;
  logic            arm_en, arm_set_e, arm_set_o, arm_clr, win_open, pick, keep_odd;
  logic            in_burst, ended, train_b;
  logic [7:0]      len_b, runmax_b, runmax_s;
  logic [4:0]      sel;
  logic [NS-1:0]   pbyte;
  logic            pbyte_v, done;
  logic [15:0]     wd;
  logic            wd_v;

  // registers
  logic [2:0]      cb_reg;
  logic [27:0]     tr_reg;
  logic [7:0]      runmax, burst_len, timeout;
  logic            check_en, trim_start, train_start, check_clear;

  // offset trim, training, checker
  logic [27:0]     trim_code_s, train_tr;
  logic            cal_done;
  logic [3:0]      cal_pass;
  logic [27:0]     cal_result;
  logic            train_wait, train_meas, train_done, train_pass_n, train_odd;
  logic            train_other, train_settling;
  logic [2:0]      train_cb, train_best_n, train_best, train_cause;
  logic [63:0]     margin;
  logic [7:0]      margin_odd;
  logic [15:0]     errcnt;

  rx_capture u_cap (
    .clk, .rst_n, .d, .dq, .even_s, .odd_s
  );

  rx_search u_even (
    .clk, .rst_n, .s(even_s), .runmax(runmax_s), .hold(cal_busy), .arm_en, .arm_set(arm_set_e),
    .arm_clr, .h(h_e), .armed(armed_e), .match(match_e), .pos(pos_e), .run_end(run_end_e)
  );

  rx_search u_odd (
    .clk, .rst_n, .s(odd_s), .runmax(runmax_s), .hold(cal_busy), .arm_en, .arm_set(arm_set_o),
    .arm_clr, .h(h_o), .armed(armed_o), .match(match_o), .pos(pos_o), .run_end(run_end_o)
  );

  rx_picker u_pick (
    .clk, .rst_n, .h_e, .h_o, .match_e, .match_o, .pos_e, .pos_o, .run_end_e, .run_end_o,
    .burst_len, .runmax, .abort(cal_busy), .train_wait, .train_other, .train_settling,
    .arm_en, .arm_set_e, .arm_set_o, .arm_clr, .win_open, .pick, .keep_odd, .sel,
    .early_k(early), .late_k(late), .matched, .in_burst, .ended, .len_b, .runmax_b, .train_b,
    .runmax_s
  );

  rx_align u_align (
    .clk, .rst_n, .h_e, .h_o, .pick, .keep_odd, .sel, .len_b, .runmax_b, .train_b, .ended,
    .abort(cal_busy), .streaming(locked), .pbyte, .pbyte_v, .done, .wd, .wd_v
  );

  rx_wordout u_out (
    .clk, .rst_n, .wd, .wd_v, .ck125, .word, .word_valid
  );

  assign path_odd = keep_odd;

  // ------------------------------------------------------------------------------ checker
  rx_prbs u_prbs (
    .clk, .rst_n, .first(pick), .bv(pbyte_v), .b(pbyte), .done, .run_end(len_b == 8'd0),
    .count_en(check_en && !train_b), .clear(check_clear), .count(errcnt)
  );

  // -------------------------------------------------------------------- offset trim, training
  rx_offset u_off (
    .clk, .rst_n, .start(trim_start), .timeout, .dq, .code(trim_code_s), .busy(cal_busy),
    .done(cal_done), .pass(cal_pass), .result(cal_result)
  );

  rx_train u_train (
    .clk, .rst_n, .start(train_start), .timeout, .pick, .train_b, .keep_odd, .in_burst,
    .raw_e(h_e[HIST-1 -: NS+7]), .raw_o(h_o[HIST-1 -: NS+7]), .tr_reg, .busy(train_busy),
    .waiting(train_wait), .measuring(train_meas), .test_other(train_other),
    .settling(train_settling), .cb_out(train_cb), .tr_out(train_tr), .done(train_done),
    .pass_n(train_pass_n), .best_n(train_best_n), .best(train_best), .odd(train_odd),
    .cause(train_cause), .margin, .margin_odd
  );

  assign tr = cal_busy ? trim_code_s : train_tr;
  assign cb = train_meas ? train_cb : cb_reg;

  // ----------------------------------------------------------------------------- registers
  rx_regs u_regs (
    .clk, .rst_n, .addr, .wdata, .we, .rdata,
    .cal_busy, .cal_done, .cal_pass, .cal_result,
    .train_busy, .train_done, .train_pass_n, .train_best_n, .train_best, .train_odd,
    .train_cause, .margin, .margin_odd, .locked, .path_odd, .errcnt,
    .tc, .cb_reg, .tr_reg, .runmax, .burst_len, .timeout, .check_en, .trim_start, .train_start,
    .check_clear, .cal_fail, .train_fail
  );

endmodule
