// ocapick_pkg: constants of the Ocapick receive logic, each in one place.
//
// Bit order everywhere: bit i of a line-ordered vector is the i-th bit on the line (bit 0 first),
// as in the output word (word[0] = the first payload bit).
package ocapick_pkg;

  // Delimiter, line order 1011010101010001 (bit 0 first): starts with 1, 12 transitions, no exact
  // match at any other shift of idle + itself + any PRBS7 payload phase, and a Hamming distance of
  // 4 or more from every such window. First choice of model/delimiter.py; the model's crossing-time
  // bracket (design-review.md, R4) may change it here.
  localparam int          DW    = 16;
  localparam logic [15:0] DELIM = 16'h8AAD;
  // Transitions of the delimiter: TMASK[i] = 1 where bit i and bit i+1 differ.
  localparam logic [14:0] TMASK = DELIM[14:0] ^ DELIM[15:1];
  localparam int          NTRANS = $countones(TMASK);

  // Samples a path delivers in one ck250 cycle (8 UI), and the history each path keeps: the
  // delimiter (16) at any of the 8 alignments in the newest cycle (+7), its in-between samples,
  // one cycle more for the odd path's counts and two cycles for the picker's decision before the
  // aligner reads the first payload bit (design-review.md, R3).
  localparam int NS   = 8;
  localparam int HIST = 40;

  // Capture map: path sample k of a cycle (time order, k = 0 oldest) comes from bit SRC of the
  // 32-bit vector {d of the previous cycle, d of this cycle}: 0..15 = this cycle's d[SRC],
  // 16..31 = the previous cycle's d[SRC-16] (a nibble that a deser loads one slot late).
  // d[4i+j] = deser i's qj, i: 0 = ck0, 1 = ck90, 2 = ck180, 3 = ck270; j: q0 the oldest.
  // The order the transistor front end delivers (bench/deser.sp prints it at every corner; the
  // lane_long run at tt read it back against the sent bits): a ck250 cycle's frame starts at a
  // ck180 sample, so the even path is {s180[0], s0[0], s180[1], s0[1], ...} = {d8, d0, d9, d1,
  // ...} and the odd path {s270[0], s90[0], ...} = {d12, d4, d13, d5, ...}; odd sample k lies half
  // a UI after even sample k. All nibbles come from this cycle's d.
  // Five bits per sample, listed from k = 7 down to k = 0 (k = 0 in bits 4:0).
  localparam logic [5*NS-1:0] EVEN_SRC = {5'd3, 5'd11, 5'd2, 5'd10, 5'd1, 5'd9,  5'd0, 5'd8};
  localparam logic [5*NS-1:0] ODD_SRC  = {5'd7, 5'd15, 5'd6, 5'd14, 5'd5, 5'd13, 5'd4, 5'd12};

  // Zero-run counters saturate here (runmax is 8 bits).
  localparam int RUNW = 9;

  // Number of zeros at the oldest end of a cycle's samples (before the first 1); NS if all zero.
  function automatic logic [3:0] lead_zeros(input logic [NS-1:0] s);
    lead_zeros = 4'(NS);
    for (int k = NS - 1; k >= 0; k--) if (s[k]) lead_zeros = 4'(k);
  endfunction

  // Number of zeros at the newest end of a cycle's samples (after the last 1); NS if all zero.
  function automatic logic [3:0] trail_zeros(input logic [NS-1:0] s);
    trail_zeros = 4'(NS);
    for (int k = 0; k < NS; k++) if (s[k]) trail_zeros = 4'(NS - 1 - k);
  endfunction

  // Zero-run step: run is the count of zeros since the last 1 before this cycle (saturating).
  // hit = a run of runmax zeros or more ends within this cycle or earlier; next = the new count.
  function automatic logic [RUNW-1:0] run_next(input logic [RUNW-1:0] run, input logic [NS-1:0] s);
    logic [RUNW:0] sum;
    sum = {1'b0, run} + (RUNW+1)'(NS);
    if (s != '0) run_next = RUNW'(trail_zeros(s));
    else         run_next = sum[RUNW] ? '1 : sum[RUNW-1:0];
  endfunction

  function automatic logic run_hit(input logic [RUNW-1:0] run, input logic [NS-1:0] s,
                                   input logic [7:0] runmax);
    run_hit = ({1'b0, run} + (RUNW+1)'(lead_zeros(s))) >= (RUNW+1)'(runmax);
  endfunction

endpackage
