// ================================================================================================
// rx_capture.sv: deser bits registered and sorted into two paths
// ================================================================================================
module rx_capture
  import ocapick_pkg::*;
(
  input  logic          clk,
  input  logic          rst_n,
  input  logic [15:0]   d,        // d[4i+j] = deser i's qj, held 4 ns by the deser
  output logic [15:0]   dq,       // this cycle's capture, for the offset trim
  output logic [NS-1:0] even_s,   // this cycle's even samples, [0] the oldest
  output logic [NS-1:0] odd_s     // odd samples, each half a UI after its even sample
);

  logic [15:0] dqq;               // the previous cycle's capture
  logic [31:0] src;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dq  <= '0;
      dqq <= '0;
    end else begin
      dq  <= d;
      dqq <= dq;
    end

  assign src = {dqq, dq};

  always_comb
    for (int k = 0; k < NS; k++) begin
      even_s[k] = src[EVEN_SRC[5*k +: 5]];
      odd_s[k]  = src[ODD_SRC[5*k +: 5]];
    end

endmodule
