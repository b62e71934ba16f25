// ================================================================================================
// flow_power_tb.sv: routed rx_logic netlist in mission mode, for power
// ================================================================================================
`timescale 1ns/1ps

module flow_power_tb;

  // ---------------------------------------------------------------- mission mode
  // PRBS7 bursts in default mode (registers at their reset values, no trim or training run): a
  // gap of 128 UI of idle zeros, the delimiter, then 2032 payload bits (127 words). A period is
  // 2176 UI (272 cycles of ck250), 94.1 % of it in the burst. Both paths sample inside each bit,
  // so both see the delimiter.
  localparam int          GAP     = 128;
  localparam int          PAYLOAD = 2032;
  localparam int          PERIOD  = GAP + 16 + PAYLOAD;
  localparam int          NPER    = 6;           // periods; the first is not dumped
  localparam int          NWORDS  = PAYLOAD / 16;
  localparam logic [15:0] DELIM   = 16'h1AEF;    // line order, bit 0 first
  localparam logic [6:0]  SEED    = 7'h7F;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] d     = '0;
  wire  [7:0]  rdata;
  wire  [2:0]  tc, cb;
  wire  [27:0] tr;
  wire  [15:0] word;
  wire         word_valid, ck125, locked, path_odd, cal_busy, train_busy, train_fail;
  wire  [1:0]  matched;
  wire  [3:0]  early, late, cal_fail;

  rx_logic dut (
    .clk, .rst_n, .d, .addr(5'd0), .wdata(8'd0), .we(1'b0), .rdata, .tc, .cb, .tr,
    .word, .word_valid, .ck125, .locked, .path_odd, .matched, .early, .late,
    .cal_busy, .cal_fail, .train_busy, .train_fail
  );

  always #2 clk = !clk;

  // ---------------------------------------------------------------- line bits
  bit         line [PERIOD];
  bit [15:0]  expect_word [NWORDS];
  logic [6:0] s;
  bit         p;

  initial begin
    for (int i = 0; i < PERIOD; i++) line[i] = 1'b0;
    for (int i = 0; i < 16; i++) line[GAP + i] = DELIM[i];
    s = SEED;
    for (int i = 0; i < PAYLOAD; i++) begin
      p = s[1] ^ s[0];
      s = {p, s[6:1]};
      line[GAP + 16 + i]            = p;
      expect_word[i / 16][i % 16]   = p;
    end
  end

  // even sample k of a cycle on d[8 + k/2] (k even) or d[k/2] (k odd); odd samples on d[12 + k/2]
  // and d[4 + k/2]
  function automatic logic [15:0] pack(input int first);
    logic [15:0] v;
    for (int k = 0; k < 8; k++) begin
      if (k % 2 == 0) begin
        v[8 + k/2]  = line[first + k];
        v[12 + k/2] = line[first + k];
      end else begin
        v[k/2]      = line[first + k];
        v[4 + k/2]  = line[first + k];
      end
    end
    return v;
  endfunction

  // ---------------------------------------------------------------- word check
  int ptr = -1, bursts = 0, errors = 0;

  always @(posedge ck125) if (rst_n && word_valid === 1'b1) begin
    if (ptr < 0) begin
      if (word === expect_word[0]) ptr = 1;
      else if (word !== 16'h0000)  errors++;
    end else if (word === expect_word[ptr]) begin
      ptr++;
      if (ptr == NWORDS) begin
        bursts++;
        ptr = -1;
      end
    end else begin
      errors++;
      ptr = -1;
    end
  end

  // ---------------------------------------------------------------- stimulus
  // The VCD holds the cells' pins (two levels), which OpenSTA's read_vcd annotates.
  string vcd;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "flow_power_tb: no +vcd=FILE");
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (8) @(negedge clk);
    for (int n = 0; n < NPER; n++) begin
      if (n == 1) begin
        $dumpfile(vcd);
        $dumpvars(2, dut);
      end
      for (int c = 0; c < PERIOD / 8; c++) begin
        d = pack(8 * c);
        @(negedge clk);
      end
    end
    $dumpflush;
    $display("dumped_ns = %0d", (NPER - 1) * PERIOD / 8 * 4);
    $display("bursts = %0d", bursts);
    $display("errors = %0d", errors);
    $finish(0);
  end

endmodule
