// rx_align: streams the kept path's payload out of its history from the pick on, eight bits a
// cycle, and assembles 16-bit words (word[0] = the first payload bit, the one right after the
// delimiter's last bit). The burst ends after burst_len words, or with burst_len = 0 after the
// word in which the payload stream reaches a run of runmax zeros (that word and the idle words
// before it are delivered; the payload's own zero runs stay below runmax by the interface).
module rx_align
  import ocapick_pkg::*;
(
  input  logic            clk,
  input  logic            rst_n,
  input  logic [HIST-1:0] h_e, h_o,
  input  logic            pick,        // first burst cycle: byte 0 is in the history now
  input  logic            keep_odd,
  input  logic [4:0]      sel,         // byte b of the payload at h[sel +: 8] b cycles after pick
  input  logic [7:0]      burst_len,   // words; 0 = end on runmax zeros
  input  logic [7:0]      runmax,
  output logic            streaming,   // a burst's words are being assembled (locked)
  output logic            done,        // pulse: the last word of the burst was completed
  output logic [15:0]     wd,          // completed word
  output logic            wd_v         // pulse: wd is new
);

  logic            on;                 // this cycle carries a payload byte
  logic [NS-1:0]   byte_s;
  logic [HIST-1:0] hk;
  logic            half;               // the low byte of the word is held
  logic [7:0]      lo;
  logic [7:0]      nwords;
  logic [RUNW-1:0] arun;               // zeros since the last 1 in the payload stream
  logic            zseen;              // the payload stream reached runmax zeros
  logic            zhit, last;

  assign on     = pick || streaming;
  assign hk     = keep_odd ? h_o : h_e;
  assign byte_s = hk[sel +: NS];

  // With pick, the counts restart from this byte.
  assign zhit = run_hit(pick ? '0 : arun, byte_s, runmax);
  assign last = (burst_len != 8'd0) ? (nwords + 8'd1 == burst_len)
                                    : (zseen || zhit);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      streaming <= 1'b0;
      done      <= 1'b0;
      half      <= 1'b0;
      lo        <= '0;
      nwords    <= '0;
      arun      <= '0;
      zseen     <= 1'b0;
      wd        <= '0;
      wd_v      <= 1'b0;
    end else begin
      done <= 1'b0;
      wd_v <= 1'b0;
      if (on) begin
        arun  <= run_next(pick ? '0 : arun, byte_s);
        zseen <= (pick ? 1'b0 : zseen) || zhit;
        if (pick || !half) begin
          lo        <= byte_s;
          half      <= 1'b1;
          streaming <= 1'b1;
          if (pick) nwords <= '0;
        end else begin
          wd     <= {byte_s, lo};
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
