// ================================================================================================
// rx_search.sv: one path's history, arming and delimiter search
// ================================================================================================
module rx_search
  import ocapick_pkg::*;
(
  input  logic            clk,
  input  logic            rst_n,
  input  logic [NS-1:0]   s,         // this cycle's samples, [0] the oldest
  input  logic [7:0]      runmax,    // idle zeros that arm the search
  input  logic            hold,      // offset trim running: disarmed, zero run cleared
  input  logic            arm_en,    // the receiver is idle: a zero run may arm the search
  input  logic            arm_set,   // the burst ended on this path's run of runmax zeros
  input  logic            arm_clr,   // a burst was taken
  output logic [HIST-1:0] h,         // history, [0] the oldest, newest cycle in the top NS
  output logic            armed,
  output logic            match,     // the delimiter ends in the newest cycle (armed only)
  output logic [2:0]      pos,       // its alignment p, the lowest when several match
  output logic            run_end    // a run of runmax zeros or more reaches the newest cycle
);

  localparam int BASE = HIST - NS - (DW - 1);   // delimiter bit 0 at h[BASE + p]

  logic [RUNW-1:0] run;               // zeros since the last 1
  logic [NS-1:0]   hit;
  logic            zrun;

  // Arming on the cycle that s enters the history lets through only a delimiter that starts
  // after the run, because the delimiter starts with 1 and holds no run of RUNMAX_MIN zeros.
  assign zrun = run_hit(run, s, runmax);

  // The trim's own zero runs must not arm the search, so only the TX's steady 0 after the trim
  // does (doc/design_review.rst, L3).
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      h       <= '0;
      run     <= '0;
      run_end <= 1'b0;
      armed   <= 1'b0;
    end else begin
      h <= {s, h[HIST-1:NS]};
      if (hold) begin
        run     <= '0;
        run_end <= 1'b0;
        armed   <= 1'b0;
      end else begin
        run     <= run_next(run, s);
        run_end <= zrun;
        if (arm_clr)                           armed <= 1'b0;
        else if (arm_set || (arm_en && zrun))  armed <= 1'b1;
      end
    end

  // alignment p puts delimiter bit i at h[BASE + p + i]
  always_comb begin
    for (int p = 0; p < NS; p++) hit[p] = (h[BASE + p +: DW] == DELIM);
    match = armed && (hit != '0);
    pos   = '0;
    for (int p = NS - 1; p >= 0; p--) if (hit[p]) pos = 3'(p);
  end

endmodule
