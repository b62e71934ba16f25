// ================================================================================================
// rx_regs.sv: register block on the 5-bit address bus
// ================================================================================================
module rx_regs
  import ocapick_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,         // the register addressed at the previous edge
  input  logic        cal_busy,
  input  logic        cal_done,      // the trim ends at this edge
  input  logic [3:0]  cal_pass,
  input  logic [27:0] cal_result,
  input  logic        train_busy,
  input  logic        train_done,    // the training ends at this edge
  input  logic        train_pass_n,
  input  logic [2:0]  train_best_n,
  input  logic [2:0]  train_best,
  input  logic        train_odd,
  input  logic [2:0]  train_cause,
  input  logic [63:0] margin,
  input  logic [7:0]  margin_odd,
  input  logic        locked,
  input  logic        path_odd,
  input  logic [15:0] errcnt,
  output logic [2:0]  tc,
  output logic [2:0]  cb_reg,
  output logic [27:0] tr_reg,
  output logic [7:0]  runmax,
  output logic [7:0]  burst_len,
  output logic [7:0]  timeout,
  output logic        check_en,
  output logic        trim_start,    // with the accepted write
  output logic        train_start,
  output logic        check_clear,
  output logic [3:0]  cal_fail,
  output logic        train_fail
);

  logic [4:0] err;
  logic       cal_ended, train_ended;

  // ---------------------------------------------------------------------------- write checks
  // A refused write changes nothing but one ERROR bit, the first rule it breaks in this order.
  function automatic logic [4:0] refusal(input logic [4:0] a, input logic [7:0] v,
                                         input logic cal, input logic train);
    refusal = '0;
    case (a)
      ADDR_CONTROL:
        if (v[7:4] != '0 || (v[CTL_TRIM_START] && v[CTL_TRAIN_START]))
          refusal[ERR_VALUE] = 1'b1;
        else if ((v[CTL_TRIM_START] || v[CTL_TRAIN_START]) && (cal || train))
          refusal[ERR_BUSY] = 1'b1;
      ADDR_ERROR, ADDR_BURST_LEN: ;
      ADDR_STATUS, ADDR_CAL_FAIL, ADDR_ERRCNT_LO, ADDR_ERRCNT_HI, ADDR_TRAIN,
      ADDR_MARGIN_PATH:
        refusal[ERR_READONLY] = 1'b1;
      ADDR_TERM:
        if (v[7:3] != '0)        refusal[ERR_VALUE] = 1'b1;
      ADDR_CTLE:
        if (v[7:3] != '0)        refusal[ERR_VALUE] = 1'b1;
        else if (train)          refusal[ERR_OWNED] = 1'b1;
      ADDR_TRIM0, ADDR_TRIM0 + 5'd1, ADDR_TRIM0 + 5'd2, ADDR_TRIM0 + 5'd3:
        if (v[7])                refusal[ERR_VALUE] = 1'b1;
        else if (cal || train)   refusal[ERR_OWNED] = 1'b1;
      ADDR_RUNMAX:
        if (v < 8'(RUNMAX_MIN))  refusal[ERR_VALUE] = 1'b1;
      ADDR_TIMEOUT:
        if (v < 8'(TIMEOUT_MIN)) refusal[ERR_VALUE] = 1'b1;
      default:
        if (a >= ADDR_MARGIN0 && a < ADDR_MARGIN0 + 5'd8) refusal[ERR_READONLY] = 1'b1;
        else                                              refusal[ERR_UNMAPPED] = 1'b1;
    endcase
  endfunction

  logic [4:0] werr;
  logic       ok, control_ok;
  assign werr        = we ? refusal(addr, wdata, cal_busy, train_busy) : '0;
  assign ok          = we && (werr == '0);

  // The starts and the clear test CONTROL's own rules alone, which is the same as ok for a
  // CONTROL write, so that their paths from the bus stay short (doc/notes/flow-bus-start-path.md).
  assign control_ok  = we && addr == ADDR_CONTROL
                       && refusal(ADDR_CONTROL, wdata, cal_busy, train_busy) == '0;
  assign trim_start  = control_ok && wdata[CTL_TRIM_START];
  assign train_start = control_ok && wdata[CTL_TRAIN_START];
  assign check_clear = control_ok && wdata[CTL_CHECK_CLEAR];

  // ------------------------------------------------------------------------------ registers
  // The trim and the training own the codes while they run, so no write meets their loads.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tc          <= TERM_RESET;
      cb_reg      <= CTLE_RESET;
      tr_reg      <= '0;
      runmax      <= RUNMAX_RESET;
      burst_len   <= '0;
      timeout     <= TIMEOUT_RESET;
      check_en    <= 1'b0;
      err         <= '0;
      cal_fail    <= '0;
      cal_ended   <= 1'b0;
      train_fail  <= 1'b0;
      train_ended <= 1'b0;
    end else begin
      if (ok)
        case (addr)
          ADDR_CONTROL:   check_en  <= wdata[CTL_CHECK_EN];
          ADDR_TERM:      tc        <= wdata[2:0];
          ADDR_CTLE:      cb_reg    <= wdata[2:0];
          ADDR_RUNMAX:    runmax    <= wdata;
          ADDR_BURST_LEN: burst_len <= wdata;
          ADDR_TIMEOUT:   timeout   <= wdata;
          default:
            for (int i = 0; i < 4; i++)
              if (addr == ADDR_TRIM0 + 5'(i)) tr_reg[7*i +: 7] <= wdata[6:0];
        endcase

      if (ok && addr == ADDR_ERROR) err <= '0;
      else                          err <= err | werr;

      if (trim_start) begin
        cal_fail  <= '0;
        cal_ended <= 1'b0;
      end
      if (cal_done) begin
        tr_reg    <= cal_result;
        cal_fail  <= ~cal_pass;
        cal_ended <= 1'b1;
      end

      if (train_start) begin
        train_fail  <= 1'b0;
        train_ended <= 1'b0;
      end
      if (train_done) begin
        if (train_pass_n) cb_reg <= train_best_n;
        train_fail  <= !train_pass_n;
        train_ended <= 1'b1;
      end
    end

  // ---------------------------------------------------------------------------------- reads
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rdata <= '0;
    else begin
      rdata <= '0;
      case (addr)
        ADDR_CONTROL:     rdata[CTL_CHECK_EN] <= check_en;
        ADDR_STATUS:      rdata <= {err != '0, train_fail, train_ended, cal_ended,
                                    path_odd, locked, train_busy, cal_busy};
        ADDR_ERROR:       rdata <= {3'b0, err};
        ADDR_CAL_FAIL:    rdata <= {4'b0, cal_fail};
        ADDR_TERM:        rdata <= {5'b0, tc};
        ADDR_CTLE:        rdata <= {5'b0, cb_reg};
        ADDR_RUNMAX:      rdata <= runmax;
        ADDR_BURST_LEN:   rdata <= burst_len;
        ADDR_TIMEOUT:     rdata <= timeout;
        ADDR_ERRCNT_LO:   rdata <= errcnt[7:0];
        ADDR_ERRCNT_HI:   rdata <= errcnt[15:8];
        ADDR_TRAIN:       rdata <= {1'b0, train_cause, train_odd, train_best};
        ADDR_MARGIN_PATH: rdata <= margin_odd;
        default: begin
          for (int i = 0; i < 4; i++)
            if (addr == ADDR_TRIM0 + 5'(i))   rdata <= {1'b0, tr_reg[7*i +: 7]};
          for (int m = 0; m < 8; m++)
            if (addr == ADDR_MARGIN0 + 5'(m)) rdata <= margin[8*m +: 8];
        end
      endcase
    end

endmodule
