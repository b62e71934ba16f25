// ================================================================================================
// ocapick_pkg.sv: constants of the Ocapick receive logic
// ================================================================================================
// Bit i of a line-ordered vector is the i-th bit on the line (bit 0 first), as in the output word.
package ocapick_pkg;

  // ---------------------------------------------------------------------------------- delimiter
  // Line order 1111011101011000, chosen on the model by bench/delimiter_search.py (its report:
  // doc/delimiter_search.txt); TMASK and NTRANS follow from it.
  localparam int          DW     = 16;
  localparam logic [15:0] DELIM  = 16'h1AEF;
  localparam logic [14:0] TMASK  = DELIM[14:0] ^ DELIM[15:1];   // bit i differs from bit i+1
  localparam int          NTRANS = $countones(TMASK);

  // ------------------------------------------------------------------------------- data path
  // The history holds the delimiter at any of the 8 alignments in the newest cycle (+7), its
  // in-between samples, one cycle more for the odd path's counts and two for the pick
  // (doc/design_review.rst, R3).
  localparam int NS   = 8;                   // samples a path a ck250 cycle
  localparam int HIST = 40;

  // Capture map: path sample k of a cycle (k = 0 oldest) is bit SRC of {d previous, d this cycle};
  // 0..15 this cycle's d[SRC], 16..31 the previous cycle's d[SRC-16]. d[4i+j] = deser i's qj
  // (i: 0 ck0, 1 ck90, 2 ck180, 3 ck270; q0 the oldest). A frame starts at a ck180 sample, so
  // even = {d8, d0, d9, d1, ...} and odd = {d12, d4, d13, d5, ...} (bench/deser.sp prints the
  // order at every corner). Five bits a sample, k = 7 first.
  localparam logic [5*NS-1:0] EVEN_SRC = {5'd3, 5'd11, 5'd2, 5'd10, 5'd1, 5'd9,  5'd0, 5'd8};
  localparam logic [5*NS-1:0] ODD_SRC  = {5'd7, 5'd15, 5'd6, 5'd14, 5'd5, 5'd13, 5'd4, 5'd12};

  localparam int RUNW       = 9;             // zero-run counters saturate here

  // A default-mode PRBS7 burst must survive its own runs of 6 zeros, and an arming run must not
  // fit inside the delimiter (doc/registers.rst states the payload's rule).
  localparam int RUNMAX_MIN = 8;

  // ------------------------------------------------------------------------------ offset trim
  // A code change reaches the captured d after the deserialiser and capture pipeline (about two
  // cycles); TRIM_SETTLE waits for it. A change of the sign bit moves the unit arrays' gate nodes
  // through transmission gates that settle in up to about 150 ns at slow_cold
  // (doc/notes/sampler-trim-sign-settle.md); TRIM_SIGN_WAIT and TRAIN_SIGN_WAIT wait for it.
  localparam int TRIM_SETTLE     = 4;        // cycles after a code change
  localparam int TRIM_SIGN_WAIT  = 32;       // more cycles after a change of the sign bit
  localparam int TRIM_VOTES      = 15;       // decisions a step
  localparam int TRIM_GUARD      = 2;        // codes off either rail a result must keep
  localparam int TRIM_CHECK      = 2;        // the check's distance from the result
  localparam int TRIM_MAX        = 63;
  localparam int TIMEOUT_UNIT    = 64;       // cycles a step of the time-out register
  localparam int TIMEOUT_MIN     = 3;        // one trim attempt (at most 168 cycles) must fit

  // ---------------------------------------------------------------------------- CTLE training
  // A boost change reaches the training's check through the deserialiser, capture and history in
  // 6 to 8 cycles, a threshold change (registered in rx_train) in 7 to 9. The burst's end is not
  // watched on a path until then.
  localparam int TRAIN_SETTLE    = 12;       // cycles after a code change
  localparam int TRAIN_SIGN_WAIT = 40;       // more cycles after a change of a sign bit
  localparam int TRAIN_WINDOW    = 32;       // cycles (256 bits) a margin test, 254 needed
  localparam int TRAIN_STEPS     = 32;       // k = 0, 2 .. 62 trim LSBs
  localparam int TRAIN_RUNMAX    = 16;       // least zero run that ends a training burst
  localparam int TRAIN_TIE       = 2;        // margins this close to the largest tie (one step)
  localparam logic [7:0] MARGIN_FAIL = 8'h80;   // errors at k = 0
  localparam logic [7:0] MARGIN_NONE = 8'hFF;   // not measured

  // -------------------------------------------------------------------------------- PRBS7
  localparam logic [6:0] PRBS_SEED = 7'h7F;  // the seven bits before payload bit 0, all ones

  // ----------------------------------------------------------------------------- register map
  localparam logic [4:0] ADDR_CONTROL     = 5'h00;
  localparam logic [4:0] ADDR_STATUS      = 5'h01;
  localparam logic [4:0] ADDR_ERROR       = 5'h02;
  localparam logic [4:0] ADDR_CAL_FAIL    = 5'h03;
  localparam logic [4:0] ADDR_TERM        = 5'h04;
  localparam logic [4:0] ADDR_CTLE        = 5'h05;
  localparam logic [4:0] ADDR_TRIM0       = 5'h06;   // TRIM0..TRIM3 at 06..09
  localparam logic [4:0] ADDR_RUNMAX      = 5'h0A;
  localparam logic [4:0] ADDR_BURST_LEN   = 5'h0B;
  localparam logic [4:0] ADDR_TIMEOUT     = 5'h0C;
  localparam logic [4:0] ADDR_ERRCNT_LO   = 5'h0D;
  localparam logic [4:0] ADDR_ERRCNT_HI   = 5'h0E;
  localparam logic [4:0] ADDR_TRAIN       = 5'h0F;
  localparam logic [4:0] ADDR_MARGIN0     = 5'h10;   // MARGIN0..MARGIN7 at 10..17
  localparam logic [4:0] ADDR_MARGIN_PATH = 5'h18;

  // CONTROL bits
  localparam int CTL_TRIM_START  = 0;
  localparam int CTL_TRAIN_START = 1;
  localparam int CTL_CHECK_EN    = 2;
  localparam int CTL_CHECK_CLEAR = 3;

  // ERROR bits, sticky
  localparam int ERR_UNMAPPED = 0;
  localparam int ERR_READONLY = 1;
  localparam int ERR_VALUE    = 2;
  localparam int ERR_BUSY     = 3;
  localparam int ERR_OWNED    = 4;

  // Reset values of the codes: the term bench's best code at tt, a middle boost, untrimmed.
  localparam logic [2:0] TERM_RESET     = 3'd3;
  localparam logic [2:0] CTLE_RESET     = 3'd3;
  localparam logic [7:0] RUNMAX_RESET   = 8'd32;
  localparam logic [7:0] TIMEOUT_RESET  = 8'd64;   // 4096 cycles

  // --------------------------------------------------------------------------------- functions
  // Zeros at the oldest end of a cycle's samples (before the first 1); NS if all zero.
  function automatic logic [3:0] lead_zeros(input logic [NS-1:0] s);
    lead_zeros = 4'(NS);
    for (int k = NS - 1; k >= 0; k--) if (s[k]) lead_zeros = 4'(k);
  endfunction

  // Zeros at the newest end of a cycle's samples (after the last 1); NS if all zero.
  function automatic logic [3:0] trail_zeros(input logic [NS-1:0] s);
    trail_zeros = 4'(NS);
    for (int k = 0; k < NS; k++) if (s[k]) trail_zeros = 4'(NS - 1 - k);
  endfunction

  // Zero-run step: run counts the zeros since the last 1 before this cycle (saturating).
  function automatic logic [RUNW-1:0] run_next(input logic [RUNW-1:0] run, input logic [NS-1:0] s);
    logic [RUNW:0] sum;
    sum = {1'b0, run} + (RUNW+1)'(NS);
    if (s != '0) run_next = RUNW'(trail_zeros(s));
    else         run_next = sum[RUNW] ? '1 : sum[RUNW-1:0];
  endfunction

  // A run of runmax zeros or more ends within this cycle or earlier.
  function automatic logic run_hit(input logic [RUNW-1:0] run, input logic [NS-1:0] s,
                                   input logic [7:0] runmax);
    run_hit = ({1'b0, run} + (RUNW+1)'(lead_zeros(s))) >= (RUNW+1)'(runmax);
  endfunction

  // Trim code (bit 6 the sign, 1 lowers the threshold) to and from its signed value.
  function automatic logic signed [7:0] trim_value(input logic [6:0] code);
    trim_value = code[6] ? -8'(code[5:0]) : 8'(code[5:0]);
  endfunction

  function automatic logic [6:0] trim_code(input logic signed [8:0] value);
    logic signed [8:0] v;
    v = (value > 9'sd63) ? 9'sd63 : (value < -9'sd63) ? -9'sd63 : value;
    trim_code = v[8] ? {1'b1, 6'(-v)} : {1'b0, v[5:0]};
  endfunction

endpackage
