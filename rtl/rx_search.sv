// rx_search: one path's history, zero-run arming and delimiter search.
//
// History h[HIST-1:0] in time order, h[0] the oldest, the newest cycle's samples in
// h[HIST-1:HIST-NS]. Each cycle the search tests the 8 alignments at which the delimiter's last
// bit lies in the newest cycle: alignment p puts delimiter bit i at h[HIST-NS-15+p+i].
// Arming (design-review.md, R11, and the idle-noise fault): the search may match only once a run
// of runmax zeros or more (the idle value) has been received while the receiver is idle, after
// reset and after every burst; the picker clears the arm when it takes a burst.
module rx_search
  import ocapick_pkg::*;
(
  input  logic            clk,
  input  logic            rst_n,
  input  logic [NS-1:0]   s,         // this cycle's samples, [0] the oldest
  input  logic [7:0]      runmax,    // idle zeros that arm the search (8..255)
  input  logic            arm_en,    // the receiver is idle: a zero run may arm the search
  input  logic            arm_set,   // the burst ended on this path's run of runmax zeros: arm
  input  logic            arm_clr,   // a burst was taken: disarm
  output logic [HIST-1:0] h,         // history, [0] the oldest
  output logic            armed,
  output logic            match,     // the delimiter ends in the newest cycle (armed only)
  output logic [2:0]      pos,       // its alignment p (the lowest when several match)
  output logic            run_end    // a run of runmax zeros or more reaches the newest cycle
);

  localparam int BASE = HIST - NS - (DW - 1);   // delimiter bit 0 at h[BASE + p]

  logic [RUNW-1:0] run;               // zeros since the last 1, up to the newest cycle
  logic [NS-1:0]   hit;
  logic            zrun;              // run_hit as the samples s enter the history

  // A run of runmax zeros or more ends within s or before it. No delimiter can overlap that run
  // (the delimiter starts with 1 and holds no run longer than 3 zeros), so arming on the cycle
  // that s enters the history lets through only a delimiter that starts after the run.
  assign zrun = run_hit(run, s, runmax);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      h       <= '0;
      run     <= '0;
      run_end <= 1'b0;
      armed   <= 1'b0;
    end else begin
      h       <= {s, h[HIST-1:NS]};
      run     <= run_next(run, s);
      run_end <= zrun;
      if (arm_clr)                           armed <= 1'b0;
      else if (arm_set || (arm_en && zrun))  armed <= 1'b1;
    end

  always_comb begin
    for (int p = 0; p < NS; p++) hit[p] = (h[BASE + p +: DW] == DELIM);
    match = armed && (hit != '0);
    pos   = '0;
    for (int p = NS - 1; p >= 0; p--) if (hit[p]) pos = 3'(p);
  end

endmodule
