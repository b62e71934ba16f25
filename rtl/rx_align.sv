// ================================================================================================
// rx_align.sv: kept path's payload stream and 16-bit words
// ================================================================================================
module rx_align
  import ocapick_pkg::*;
(
  input  logic            clk,
  input  logic            rst_n,
  input  logic [HIST-1:0] h_e, h_o,
  input  logic            pick,        // first burst cycle: byte 0 is in the history now
  input  logic            keep_odd,
  input  logic [4:0]      sel,         // byte b of the payload at h[sel +: 8] b cycles after pick
  input  logic [7:0]      len_b,       // burst-local copies: words, 0 = end on runmax zeros
  input  logic [7:0]      runmax_b,
  input  logic            train_b,     // training burst: it ends when the picker's burst ends
  input  logic            ended,       // pulse: the picker's burst ended
  input  logic            abort,       // offset trim running
  output logic            streaming,   // a burst's words are being assembled (locked)
  output logic [NS-1:0]   pbyte,       // payload byte, word[0] side first
  output logic            pbyte_v,     // pbyte carries a payload byte this cycle
  output logic            done,        // pulse: the last word of the burst was completed
  output logic [15:0]     wd,          // completed word
  output logic            wd_v         // pulse: wd is new
);

  logic            on;
  logic [HIST-1:0] hk;
  logic            half;               // the low byte of the word is held
  logic [7:0]      lo;
  logic [7:0]      nwords;
  logic [RUNW-1:0] arun;               // zeros since the last 1 in the payload stream
  logic            zseen;              // the payload stream reached runmax zeros
  logic            eseen;              // the picker's burst has ended (training burst)
  logic            zhit, last;

  assign on      = (pick || streaming) && !abort;
  assign hk      = keep_odd ? h_o : h_e;
  assign pbyte   = hk[sel +: NS];
  assign pbyte_v = on;

  // With pick, the counts restart from this byte. A burst of len_b words ends on the first word
  // that reaches the count, so a register written mid-burst can neither cut nor stretch it
  // (doc/design_review.rst, L4).
  //
  // run_hit(base, pbyte, runmax_b), worked out as "the byte's first need bits are 0" with
  // need = runmax_b - base formed from the registers beside the byte's select, because the sum
  // after the select does not fit a cycle at the slow corner (doc/notes/flow-align-run-path.md).
  function automatic logic run_end_in(input logic [NS-1:0] s, input logic signed [RUNW+1:0] need);
    if (need <= 0)               run_end_in = 1'b1;
    else if (need > NS)          run_end_in = 1'b0;
    else                         run_end_in = (s & NS'((1 << need) - 1)) == '0;
  endfunction

  logic signed [RUNW+1:0] need_pick, need_run;
  assign need_pick = (RUNW+2)'(runmax_b);
  assign need_run  = (RUNW+2)'(runmax_b) - (RUNW+2)'(arun);
  assign zhit      = pick ? run_end_in(pbyte, need_pick) : run_end_in(pbyte, need_run);
  always_comb
    if (len_b != 8'd0) last = (nwords + 8'd1 >= len_b);
    else if (train_b)  last = eseen || ended;
    else               last = zseen || zhit;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      streaming <= 1'b0;
      done      <= 1'b0;
      half      <= 1'b0;
      lo        <= '0;
      nwords    <= '0;
      arun      <= '0;
      zseen     <= 1'b0;
      eseen     <= 1'b0;
      wd        <= '0;
      wd_v      <= 1'b0;
    end else begin
      done <= 1'b0;
      wd_v <= 1'b0;
      if (abort) begin
        streaming <= 1'b0;
        half      <= 1'b0;
      end else if (on) begin
        arun  <= run_next(pick ? '0 : arun, pbyte);
        zseen <= (pick ? 1'b0 : zseen) || zhit;
        eseen <= (pick ? 1'b0 : eseen) || ended;
        if (pick || !half) begin
          lo        <= pbyte;
          half      <= 1'b1;
          streaming <= 1'b1;
          if (pick) nwords <= '0;
        end else begin
          wd     <= {pbyte, lo};
          wd_v   <= 1'b1;
          half   <= 1'b0;
          nwords <= nwords + 8'd1;
          if (last) begin
            streaming <= 1'b0;
            done      <= 1'b1;
          end
        end
      end
    end

endmodule
