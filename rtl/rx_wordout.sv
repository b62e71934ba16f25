// ================================================================================================
// rx_wordout.sv: ck125 and the word interface on it
// ================================================================================================
module rx_wordout (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] wd,
  input  logic        wd_v,
  output logic        ck125,
  output logic [15:0] word,
  output logic        word_valid
);

  logic [15:0] hold;
  logic        hold_v;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ck125      <= 1'b0;
      hold       <= '0;
      hold_v     <= 1'b0;
      word       <= '0;
      word_valid <= 1'b0;
    end else begin
      ck125 <= !ck125;
      // Word and word_valid change only as ck125 falls, so both are steady across its rising
      // edge; a word completed on the other ck250 edge waits a cycle in hold.
      if (ck125) begin
        word_valid <= wd_v || hold_v;
        if (wd_v)        word <= wd;
        else if (hold_v) word <= hold;
        hold_v <= 1'b0;
      end else if (wd_v) begin
        hold   <= wd;
        hold_v <= 1'b1;
      end
    end

endmodule
