// rx_capture: registers the 16 deser bits on ck250 and sorts them into the two paths' samples in
// time order, through the one capture map of ocapick_pkg (EVEN_SRC, ODD_SRC).
module rx_capture
  import ocapick_pkg::*;
(
  input  logic          clk,
  input  logic          rst_n,
  input  logic [15:0]   d,        // d[4i+j] = deser i's qj, held 4 ns by the deser
  output logic [NS-1:0] even_s,   // this cycle's even samples, [0] the oldest
  output logic [NS-1:0] odd_s     // this cycle's odd samples, [0] the oldest (half a UI after even)
);

  logic [15:0] d_q, d_qq;         // this cycle's and the previous cycle's capture
  logic [31:0] src;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      d_q  <= '0;
      d_qq <= '0;
    end else begin
      d_q  <= d;
      d_qq <= d_q;
    end

  assign src = {d_qq, d_q};

  always_comb
    for (int k = 0; k < NS; k++) begin
      even_s[k] = src[EVEN_SRC[5*k +: 5]];
      odd_s[k]  = src[ODD_SRC[5*k +: 5]];
    end

endmodule
