// ================================================================================================
// lane_logic_tb.sv: rx_logic on deser words captured by a lane run
// ================================================================================================
`timescale 1ns/1ps

module lane_logic_tb;
  import ocapick_pkg::*;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] d     = '0;
  logic [4:0]  addr  = '0;
  logic [7:0]  wdata = '0;
  logic        we    = 1'b0;
  wire  [7:0]  rdata;
  wire  [2:0]  tc, cb;
  wire  [27:0] tr;
  wire  [15:0] word;
  wire         word_valid, ck125, locked, path_odd, cal_busy, train_busy, train_fail;
  wire  [1:0]  matched;
  wire  [3:0]  early, late, cal_fail;

  rx_logic dut (
    .clk, .rst_n, .d, .addr, .wdata, .we, .rdata, .tc, .cb, .tr,
    .word, .word_valid, .ck125, .locked, .path_odd, .matched, .early, .late,
    .cal_busy, .cal_fail, .train_busy, .train_fail
  );

  always #2 clk = !clk;

  int edge_n = -1;                    // ck250 edges since reset release, the first is 0

  // match k: the window opened in the cycle ending at edge k (the delimiter's last bit in line
  // k - 2); word k: sampled at the ck125 rising edge at ck250 edge k.
  always @(posedge clk) if (rst_n) begin
    edge_n++;
    if (dut.u_pick.win_open === 1'b1) $display("match %0d", edge_n);
    if (dut.u_pick.pick === 1'b1) begin
      $display("picked %0d", path_odd);
      $display("counts %0d %0d %b", early, late, matched);
    end
  end

  always @(posedge ck125) if (rst_n && word_valid === 1'b1) $display("word %0d %h", edge_n, word);

  // ---------------------------------------------------------------- registers
  // Written from edge 0 on, while the first lines play; a value other than the reset value acts
  // from the edge after its write.
  int rm, bl;

  task automatic bus_write(logic [4:0] a, logic [7:0] v);
    addr = a; wdata = v; we = 1'b1;
    @(negedge clk);
    we = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("runmax=%d", rm))    rm = RUNMAX_RESET;
    if (!$value$plusargs("burst_len=%d", bl)) bl = 0;
    wait (rst_n === 1'b1);
    if (rm != RUNMAX_RESET) bus_write(ADDR_RUNMAX, 8'(rm));
    if (bl != 0)            bus_write(ADDR_BURST_LEN, 8'(bl));
    addr = ADDR_ERROR;
    repeat (2) @(negedge clk);
    if (rdata !== 8'h00) $fatal(1, "lane_logic_tb: runmax %0d or burst_len %0d refused", rm, bl);
  end

  // ---------------------------------------------------------------- captured words
  // One hex word a line, d[15:0] as rx_afe delivers it; line n is driven before edge n. Lines
  // that begin with // and blank lines are skipped. After the last line, d holds +fill (default 0) for 64 cycles.
  string       vec, text, vec_word;
  int          fd, line_n, file_line;
  logic [15:0] v, fill;

  initial begin
    if (!$value$plusargs("vec=%s", vec)) $fatal(1, "lane_logic_tb: no +vec=FILE");
    if (!$value$plusargs("fill=%h", fill)) fill = '0;
    fd = $fopen(vec, "r");
    if (fd == 0) $fatal(1, "lane_logic_tb: can't open %s", vec);
    repeat (4) @(negedge clk);
    rst_n = 1'b1;                      // released mid-cycle; edge 0 follows
    line_n = 0;
    file_line = 0;
    while ($fgets(text, fd)) begin
      file_line++;
      if (text.len() >= 2 && text.substr(0, 1) == "//") continue;
      if ($sscanf(text, "%s", vec_word) != 1) continue;
      if ($sscanf(text, "%h", v) != 1)
        $fatal(1, "lane_logic_tb: line %0d of %s is not a hex word", file_line, vec);
      if ((^v) === 1'bx) $fatal(1, "lane_logic_tb: line %0d holds x or z", file_line);
      d = v;
      line_n++;
      @(negedge clk);
    end
    $fclose(fd);
    if (line_n == 0) $fatal(1, "lane_logic_tb: %s holds no words", vec);
    d = fill;
    repeat (64) @(negedge clk);
    $display("cycles %0d", edge_n + 1);
    $finish(0);
  end

endmodule
