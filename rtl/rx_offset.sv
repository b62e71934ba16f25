// ================================================================================================
// rx_offset.sv: offset trim of the four samplers, with time-out
// ================================================================================================
module rx_offset
  import ocapick_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [7:0]  timeout,     // register, TIMEOUT_UNIT cycles a step
  input  logic [15:0] dq,          // captured decisions, sampler i in dq[4i+3:4i]
  output logic [27:0] code,        // codes under test
  output logic        busy,
  output logic        done,        // the last sampler has ended: result and pass load now
  output logic [3:0]  pass,
  output logic [27:0] result       // trimmed codes, 0 for a sampler that failed
);

  localparam int CW = $clog2(256 * TIMEOUT_UNIT);
  localparam int FLUSH = TRIM_SETTLE + TRIM_SIGN_WAIT;
  localparam int FW    = $clog2(FLUSH + 1);

  logic [3:0]    tbusy;
  logic [CW-1:0] count, limit;
  logic [FW-1:0] flush;
  logic          expire;

  // The samplers run side by side; the time-out counts from the start for all four.
  assign expire = busy && (count + 1'b1 >= limit);

  // The last check reads zeros at c+2 into the deserialisers and the capture. Busy, and with it
  // the searches' hold, lasts until they have flushed with the samplers at their results, and
  // until a sign that the result changed has settled, so those zeros never count towards arming
  // (doc/notes/logic-trim-flush.md).
  assign done = busy && (tbusy == '0) && (flush == FW'(FLUSH));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy  <= 1'b0;
      count <= '0;
      limit <= '0;
      flush <= '0;
    end else if (!busy) begin
      if (start) begin
        busy  <= 1'b1;
        count <= '0;
        limit <= CW'(timeout) * CW'(TIMEOUT_UNIT);
        flush <= '0;
      end
    end else begin
      count <= count + 1'b1;
      if (tbusy == '0) flush <= flush + 1'b1;
      if (done) busy <= 1'b0;
    end

  for (genvar i = 0; i < 4; i++) begin : g_trim
    rx_trim u_trim (
      .clk, .rst_n, .start(start && !busy), .expire, .dec(dq[4*i +: 4]),
      .code(code[7*i +: 7]), .busy(tbusy[i]), .pass(pass[i]), .result(result[7*i +: 7])
    );
  end

endmodule
