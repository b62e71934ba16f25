// rx_logic: Ocapick receive logic at ck250 (250 MHz), data path.
//
// capture (the one bit map) -> two delimiter searches (even, odd) -> picker -> aligner -> word out
// at 125 MHz. Offset trim, CTLE training, the PRBS7 checker and the register block attach later:
// the trim and training drive the samplers' and CTLE's codes and read the paths' samples
// (even_s, odd_s); the register block will supply burst_len and runmax.
module rx_logic
  import ocapick_pkg::*;
(
  input  logic        clk,          // ck250 from div4
  input  logic        rst_n,        // asynchronous assert, released synchronously upstream
  input  logic [15:0] d,            // deser outputs, d[4i+j] = deser i's qj
  input  logic [7:0]  burst_len,    // words a burst; 0 = the burst ends on runmax zeros
  input  logic [7:0]  runmax,       // idle zeros that arm the search (and end a burst); 8..255
  output logic [15:0] word,         // word[0] = the first payload bit of the word
  output logic        word_valid,   // high for the 125 MHz period that carries a new word
  output logic        ck125,        // clk / 2; word and word_valid change as ck125 falls
  output logic        locked,       // a burst is being delivered
  output logic        path_odd,     // path of the last burst taken (0 even, 1 odd)
  output logic [1:0]  matched,      // {odd, even} matched in the last burst's window
  output logic [3:0]  early,        // the kept path's counts at its delimiter transitions
  output logic [3:0]  late
);

  logic [NS-1:0]   even_s, odd_s;
  logic [HIST-1:0] h_e, h_o;
  logic            armed_e, armed_o, match_e, match_o, run_end_e, run_end_o;
  logic [2:0]      pos_e, pos_o;
  logic            arm_en, arm_set_e, arm_set_o, arm_clr, win_open, pick, keep_odd;
  logic            done;           // the last word of a burst: for the status register to come
  logic [4:0]      sel;
  logic [15:0]     wd;
  logic            wd_v;

  rx_capture u_cap (
    .clk, .rst_n, .d, .even_s, .odd_s
  );

  rx_search u_even (
    .clk, .rst_n, .s(even_s), .runmax, .arm_en, .arm_set(arm_set_e), .arm_clr,
    .h(h_e), .armed(armed_e), .match(match_e), .pos(pos_e), .run_end(run_end_e)
  );

  rx_search u_odd (
    .clk, .rst_n, .s(odd_s), .runmax, .arm_en, .arm_set(arm_set_o), .arm_clr,
    .h(h_o), .armed(armed_o), .match(match_o), .pos(pos_o), .run_end(run_end_o)
  );

  rx_picker u_pick (
    .clk, .rst_n, .h_e, .h_o, .match_e, .match_o, .pos_e, .pos_o, .run_end_e, .run_end_o,
    .burst_len,
    .arm_en, .arm_set_e, .arm_set_o, .arm_clr, .win_open, .pick, .keep_odd, .sel,
    .early_k(early), .late_k(late), .matched
  );

  rx_align u_align (
    .clk, .rst_n, .h_e, .h_o, .pick, .keep_odd, .sel, .burst_len, .runmax,
    .streaming(locked), .done, .wd, .wd_v
  );

  rx_wordout u_out (
    .clk, .rst_n, .wd, .wd_v, .ck125, .word, .word_valid
  );

  assign path_odd = keep_odd;

endmodule
