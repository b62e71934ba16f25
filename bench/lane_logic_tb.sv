// lane_logic_tb: runs rx_logic on the deser words that a transistor run captured.
//
//   vvp lane_logic.vvp +vec=FILE [+runmax=32] [+burst_len=0]
//
// FILE: one hex word a ck250 cycle, d[15:0] as the rx_afe top delivers it (d[4i+j] = deser i's
// qj). Line n is driven before ck250 edge n (edge 0 is the first after reset), which captures it;
// after the last line the bench drives 64 idle words.
// Prints, edges counted the same way:
//   match <k>                  the window opened in the cycle ending at edge k (the delimiter's
//                              last bit was in line k - 2)
//   picked <0|1>               the path kept (0 even, 1 odd)
//   counts <early> <late> <matched>  the kept path's counts, {odd, even} matched
//   word <k> <hex>             a word, sampled at the ck125 rising edge at ck250 edge k
//   cycles <n>                 edges run
// A missing or garbled file stops the run with an error (vvp exits non-zero).
`timescale 1ns/1ps

module lane_logic_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] d = '0;
  logic [7:0]  burst_len = 8'd0;
  logic [7:0]  runmax = 8'd32;
  wire  [15:0] word;
  wire         word_valid, ck125, locked, path_odd;
  wire  [1:0]  matched;
  wire  [3:0]  early, late;

  rx_logic dut (
    .clk, .rst_n, .d, .burst_len, .runmax,
    .word, .word_valid, .ck125, .locked, .path_odd, .matched, .early, .late
  );

  always #2 clk = !clk;

  int edge_n = -1;                    // ck250 edges since reset release, the first is 0

  always @(posedge clk) if (rst_n) begin
    edge_n++;
    if (dut.u_pick.win_open === 1'b1) $display("match %0d", edge_n);
    if (dut.u_pick.pick === 1'b1) begin
      $display("picked %0d", path_odd);
      $display("counts %0d %0d %b", early, late, matched);
    end
  end

  always @(posedge ck125) if (rst_n && word_valid === 1'b1) $display("word %0d %h", edge_n, word);

  string  vec;
  int     fd, rc, rm, bl, line_n;
  logic [15:0] v, fill;

  initial begin
    if (!$value$plusargs("vec=%s", vec)) $fatal(1, "lane_logic_tb: no +vec=FILE");
    if ($value$plusargs("runmax=%d", rm)) runmax = 8'(rm);
    if ($value$plusargs("burst_len=%d", bl)) burst_len = 8'(bl);
    // d after the file's last line: the lane runs this twice with unequal fills and keeps only the
    // words that both runs deliver alike, so no word leans on cycles the transient did not reach
    if (!$value$plusargs("fill=%h", fill)) fill = '0;
    fd = $fopen(vec, "r");
    if (fd == 0) $fatal(1, "lane_logic_tb: can't open %s", vec);
    repeat (4) @(negedge clk);
    rst_n = 1'b1;                      // released mid-cycle; edge 0 follows
    line_n = 0;
    while (!$feof(fd)) begin
      rc = $fscanf(fd, "%h\n", v);
      if (rc != 1) begin
        if ($feof(fd)) break;
        $fatal(1, "lane_logic_tb: line %0d of %s is not a hex word", line_n + 1, vec);
      end
      if ((^v) === 1'bx) $fatal(1, "lane_logic_tb: line %0d holds x or z", line_n + 1);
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
