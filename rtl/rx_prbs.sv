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
  output logic [15:0]   count       // saturating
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

  logic [6:0]    s, s_out;
  logic [NS-1:0] pred, e;

  assign {s_out, pred} = prbs_byte(first ? PRBS_SEED : s);

  assign e = bv ? (b ^ pred) : '0;

  // ------------------------------------------------------------------------ zero-run tail
  // A burst that ends on its zero run carries idle zeros after its last 1, which the prediction
  // would count as errors. Errors after the last received 1 wait in pend; a later 1 commits
  // them, and the burst's end on its zero run drops them.
  logic [3:0]  upto;               // bits up to and with the byte's last 1
  logic [3:0]  n_before, n_after;
  logic [11:0] pend;
  logic [12:0] commit;

  always_comb begin
    upto = '0;
    for (int k = 0; k < NS; k++) if (b[k]) upto = 4'(k + 1);
    n_before = '0;
    n_after  = '0;
    for (int k = 0; k < NS; k++)
      if (e[k]) begin
        if (4'(k) < upto) n_before = n_before + 1'b1;
        else              n_after  = n_after + 1'b1;
      end
  end

  logic [11:0] pend_base;
  logic [12:0] pend_sum;
  assign pend_base = first ? '0 : pend;
  assign pend_sum  = 13'(pend_base) + 13'(n_after);
  assign commit    = (bv && upto != '0) ? 13'(pend_base) + 13'(n_before) : '0;

  logic [16:0] sum;
  assign sum = 17'(count) + 17'(commit);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s     <= PRBS_SEED;
      pend  <= '0;
      count <= '0;
    end else begin
      if (bv) begin
        s <= s_out;
        if (upto != '0) pend <= 12'(n_after);
        else            pend <= pend_sum[12] ? '1 : pend_sum[11:0];
      end
      if (done) pend <= '0;

      if (clear)
        count <= '0;
      else if (count_en) begin
        if (done && !run_end) count <= (sum + 17'(pend) > 17'hFFFF) ? '1 : 16'(sum + 17'(pend));
        else                  count <= sum[16] ? '1 : sum[15:0];
      end
    end

endmodule
