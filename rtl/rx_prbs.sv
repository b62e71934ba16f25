// ================================================================================================
// rx_prbs.sv: PRBS7 checker seeded at the delimiter, error counter
// ================================================================================================
module rx_prbs
  import ocapick_pkg::*;
(
  input  logic          clk,
  input  logic          rst_n,
  input  logic          first,      // payload byte 0 of a burst: restart from the seed
  input  logic          bv,         // a payload byte this cycle
  input  logic [NS-1:0] b,          // the byte, bit 0 first on the line
  input  logic          done,       // the burst's last word was completed
  input  logic          run_end,    // the burst ended on its zero run, with done
  input  logic          count_en,   // count this burst's errors
  input  logic          clear,
  output logic [15:0]   count       // saturating, three cycles behind the bytes
);

  // r[n] = r[n-6] xor r[n-7]; state[0] = r[n-7], state[6] = r[n-1]. Returns {state, byte}.
  function automatic logic [6+NS:0] prbs_byte(input logic [6:0] state);
    logic [NS-1:0] p;
    for (int k = 0; k < NS; k++) begin
      p[k]  = state[1] ^ state[0];
      state = {p[k], state[6:1]};
    end
    prbs_byte = {state, p};
  endfunction

  // ------------------------------------------------------------------------------ pipeline
  // The byte comes from the aligner's select, and counting its errors after it does not fit a
  // cycle at the slow corner (doc/notes/flow-prbs-count-path.md). The checker therefore runs
  // behind its inputs: stage 1 holds them, stage 2 the byte's errors, stage 3 the increment of
  // the count. A clear acts at once and drops the bytes still in the stages, as it did before.
  logic          first1, bv1, done1, run_end1, count_en1, clear1;
  logic [NS-1:0] b1;
  logic          first2, bv2, done2, run_end2, count_en2, clear2, zero2;
  logic [3:0]    n_before, n_after;  // stage 2: the byte's errors before and after its last 1

  logic [6:0]    s, s_out;
  logic [NS-1:0] pred, e, upto;

  assign {s_out, pred} = prbs_byte(first1 ? PRBS_SEED : s);
  assign e             = bv1 ? (b1 ^ pred) : '0;

  always_comb                      // bits up to and with the byte's last 1
    for (int k = 0; k < NS; k++) upto[k] = |(b1 >> k);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {first1, bv1, done1, run_end1, count_en1, clear1} <= '0;
      b1 <= '0;
      {first2, bv2, done2, run_end2, count_en2, clear2, zero2} <= '0;
      n_before <= '0;
      n_after  <= '0;
      s     <= PRBS_SEED;
    end else begin
      {first1, bv1, done1, run_end1}  <= {first, bv, done, run_end};
      {count_en1, clear1}             <= {count_en, clear};
      b1                              <= b;
      {first2, bv2, done2, run_end2}  <= {first1, bv1, done1, run_end1};
      {count_en2, clear2}             <= {count_en1, clear1};
      zero2 <= (b1 == '0);
      n_before <= 4'($countones(e & upto));
      n_after  <= 4'($countones(e & ~upto));
      if (bv1) s <= s_out;
    end

  // ------------------------------------------------------------------------ zero-run tail
  // A burst that ends on its zero run carries idle zeros after its last 1, which the prediction
  // would count as errors. Errors after the last received 1 wait in pend; a later 1 commits
  // them, and the burst's end on its zero run drops them.
  logic [11:0] pend;
  logic        hit;                // the byte holds a 1: the pending errors commit

  assign hit = bv2 && !zero2;

  logic [11:0] pend_base;
  logic [12:0] pend_sum;
  assign pend_base = first2 ? '0 : pend;
  assign pend_sum  = 13'(pend_base) + 13'(n_after);

  // The increment: the committed errors, with the pending ones at a burst's end not on its
  // zero run.
  logic [13:0] inc, inc3;
  logic        count_en3, clear3;
  assign inc = ((hit && !first2) ? 14'(pend) : 14'd0) + ((done2 && !run_end2) ? 14'(pend) : 14'd0)
               + (hit ? 14'(n_before) : 14'd0);

  logic [16:0] total;
  assign total = 17'(count) + 17'(inc3);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pend      <= '0;
      inc3      <= '0;
      count_en3 <= 1'b0;
      clear3    <= 1'b0;
      count     <= '0;
    end else begin
      if (bv2) begin
        if (!zero2) pend <= 12'(n_after);
        else        pend <= pend_sum[12] ? '1 : pend_sum[11:0];
      end
      if (done2) pend <= '0;
      inc3      <= inc;
      count_en3 <= count_en2;
      clear3    <= clear2;

      if (clear || clear1 || clear2 || clear3) count <= '0;
      else if (count_en3)                      count <= total[16] ? '1 : total[15:0];
    end

endmodule
