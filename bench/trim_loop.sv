// ================================================================================================
// trim_loop.sv: rx_logic trimming the transistor sampler quad
// ================================================================================================
`timescale 1ps / 1ps

module trim_loop
  import ocapick_pkg::*;
#(
  parameter int TIMEOUT_WRITE = TIMEOUT_MIN,   // written before the start
  parameter int RAMP_CYCLES   = 16             // the residual ramp, as the deck's bridge sets it
)
(
  input  logic        k0,
  input  logic        k90,
  input  logic        k180,
  input  logic        k270,
  input  logic [3:0]  q,             // sampler i's decision on q[i]
  output logic [27:0] tr,
  output logic [3:0]  cal_fail,
  output logic        ramp_on,       // the deck's input leaves zero as this rises
  output logic        ramp,          // the deck's input ramps up as this rises, down as it falls
  output logic        fin            // the deck stops as this rises
);

  // ------------------------------------------------------------------------ deserialisers
  // Each sampler's decision is taken at its own clock's next rising edge, while the output
  // keepers still hold it, as deser4's first flop takes it; every fourth k0 edge loads the word,
  // q0 the oldest sample, and ck250 rises two k0 cycles later.
  logic [3:0]  sh0, sh90, sh180, sh270;
  logic [15:0] d;
  logic [1:0]  div;
  logic        ck250;

  initial begin
    {sh0, sh90, sh180, sh270} = '0;
    d     = '0;
    div   = '0;
    ck250 = 1'b0;
  end

  always @(posedge k0)   sh0   <= {q[0], sh0[3:1]};
  always @(posedge k90)  sh90  <= {q[1], sh90[3:1]};
  always @(posedge k180) sh180 <= {q[2], sh180[3:1]};
  always @(posedge k270) sh270 <= {q[3], sh270[3:1]};

  always @(posedge k0) begin
    div <= div + 1'b1;
    if (div == 2'd0) d <= {sh270, sh180, sh90, sh0};
    ck250 <= (div == 2'd1) || (div == 2'd2);
  end

  // ---------------------------------------------------------------------------------- logic
  logic        rst_n;
  logic [4:0]  addr;
  logic [7:0]  wdata, rdata;
  logic        we;
  logic [2:0]  tc, cb;
  logic [15:0] word;
  logic        word_valid, ck125, locked, path_odd, cal_busy, train_busy, train_fail;
  logic [1:0]  matched;
  logic [3:0]  early, late;

  rx_logic u_logic (
    .clk(ck250), .rst_n, .d, .addr, .wdata, .we, .rdata, .tc, .cb, .tr, .word, .word_valid,
    .ck125, .locked, .path_odd, .matched, .early, .late, .cal_busy, .cal_fail, .train_busy,
    .train_fail
  );

  // ------------------------------------------------------------------------ reset and writes
  // The asynchronous reset falls at 1 ps, so that its edge reaches every flop.
  int          cycle, ended, fd;
  logic        busy_seen;
  logic [27:0] tr_last;

  initial begin
    rst_n     = 1'b1;
    cycle     = 0;
    ended     = 0;
    busy_seen = 1'b0;
    ramp_on   = 1'b0;
    ramp      = 1'b0;
    fin       = 1'b0;
    tr_last   = '0;
    we        = 1'b0;
    addr      = '0;
    wdata     = '0;
    fd        = $fopen("trim_codes.txt", "w");
    #1 rst_n = 1'b0;
  end

  always @(posedge ck250) begin
    cycle <= cycle + 1;
    we    <= 1'b0;
    addr  <= '0;
    wdata <= '0;
    case (cycle)
      2: rst_n <= 1'b1;
      4: begin we <= 1'b1; addr <= ADDR_TIMEOUT; wdata <= 8'(TIMEOUT_WRITE); end
      5: begin we <= 1'b1; addr <= ADDR_CONTROL; wdata <= 8'(1 << CTL_TRIM_START); end
      default: ;
    endcase
  end

  // ------------------------------------------------------------------------------ the trace
  function automatic int value(input logic [6:0] c);
    value = c[6] ? -int'(c[5:0]) : int'(c[5:0]);
  endfunction

  always @(posedge ck250) begin
    if (tr !== tr_last)
      $fdisplay(fd, "%0d %0d %0d %0d %0d", cycle, value(tr[6:0]), value(tr[13:7]),
                value(tr[20:14]), value(tr[27:21]));
    tr_last = tr;
    if (cal_busy) busy_seen = 1'b1;
    if (busy_seen && !cal_busy && ended == 0) begin
      ended = cycle;
      $display("trim_loop: cal_busy fell %0d cycles after the start write", cycle - 6);
      $display("trim_loop: codes %0d %0d %0d %0d cal_fail %b", value(tr[6:0]), value(tr[13:7]),
               value(tr[20:14]), value(tr[27:21]), cal_fail);
      $fflush(fd);
    end
    if (ended != 0 && cycle == ended + 4) begin ramp_on = 1'b1; ramp = 1'b1; end
    if (ended != 0 && cycle == ended + 6 + RAMP_CYCLES) ramp = 1'b0;
    if (ended != 0 && cycle == ended + 8 + 2 * RAMP_CYCLES) fin = 1'b1;
  end

endmodule
