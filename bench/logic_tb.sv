// ================================================================================================
// logic_tb.sv: self-checking Icarus bench of rx_logic
// ================================================================================================
`timescale 1ns/1ps

module logic_tb;
  import ocapick_pkg::*;

  localparam int MAXN   = 2048;        // line bits of a stream case
  localparam int MAXA   = 4096;        // line bits of the stand-in's prefix
  localparam int MAXW   = 256;         // words a case
  localparam int FLUSH  = 48;          // idle cycles after a stream
  localparam int FE_LAT = 3;           // stand-in: cycles from a sample to d

  // Payload bits a training burst must carry and the longest training's cycles after the pick,
  // as doc/registers.rst states them.
  localparam int TRAIN_MIN_BITS  = 121232;
  localparam int TRAIN_LONGEST   = 15096;
  localparam int TRAIN_LIMIT     = 20000;   // cycles a training case may take
  localparam int LEAD_LONGEST    = 65;      // steady 0 ahead of the delimiter: the alignment
                                            //   that needs the most of the longest training
  localparam int ENDS_OTHER_BITS = 16000;   // a burst that ends while the other path is tested
  localparam int SIGN_LATE       = 16;      // cycles a sign change takes to act: 64 ns, beyond
                                            //   the 49-59 ns read at slow_cold

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] d;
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

  always #2 clk = !clk;                // ck250: 4 ns

  int unsigned rng = 32'h1234_5678;    // fixed seed
  function automatic int unsigned rnd();
    rng ^= rng << 13; rng ^= rng >> 17; rng ^= rng << 5;
    return rng;
  endfunction

  // ---------------------------------------------------------------- line bits of a stream case
  bit          tx [MAXN];              // bits on the line, one a UI
  int          ntx;
  bit          ev [MAXN];              // even path samples, time order
  bit          od [MAXN];              // odd path samples; od[k] lies half a UI after ev[k]
  logic [15:0] dv [MAXN/8 + 2];
  int          ncyc;

  task automatic tx_clear();        ntx = 0; endtask
  task automatic tx_bit(bit b);     tx[ntx] = b; ntx++; endtask
  task automatic tx_zeros(int n);   repeat (n) tx_bit(1'b0); endtask
  task automatic tx_word(logic [15:0] w); for (int i = 0; i < 16; i++) tx_bit(w[i]); endtask
  task automatic tx_delim();        tx_word(DELIM); endtask

  // PRBS7, r[n] = r[n-6] xor r[n-7], from all ones (as model/prbs.py), after skip bits.
  function automatic bit prbs_at(int n);
    bit [6:0] s;                        // s[0] = r[n-7], s[6] = r[n-1]
    bit       b;
    s = 7'h7F;
    for (int k = 0; k <= n % 127; k++) begin
      b = s[1] ^ s[0];
      s = {b, s[6:1]};
    end
    return b;
  endfunction

  bit prbs127 [127];
  initial for (int k = 0; k < 127; k++) prbs127[k] = prbs_at(k);

  task automatic tx_prbs(int n, int skip);
    for (int k = skip; k < skip + n; k++) tx_bit(prbs127[k % 127]);
  endtask

  function automatic bit txb(int i);
    return (i >= 0 && i < ntx) ? tx[i] : 1'b0;
  endfunction

  // A path's sample k: CENTRE takes bit k+sh; EDGE sits on the crossing before bit k+sh and takes
  // the earlier or the later bit at random.
  typedef enum {CENTRE, EDGE} place_t;
  function automatic bit sample(place_t pl, int sh, int k);
    if (pl == CENTRE) return txb(k + sh);
    return rnd() & 1 ? txb(k + sh - 1) : txb(k + sh);
  endfunction

  task automatic make_paths(place_t pe, int she, place_t po, int sho);
    for (int k = 0; k < ntx; k++) begin
      ev[k] = sample(pe, she, k);
      od[k] = sample(po, sho, k);
    end
  endtask

  // Samples into d through the capture map (a source of 16..31 is the previous word).
  task automatic pack();
    int src;
    ncyc = (ntx + 7) / 8;
    for (int n = 0; n <= ncyc; n++) dv[n] = '0;
    for (int n = 0; n < ncyc; n++)
      for (int k = 0; k < NS; k++) begin
        src = EVEN_SRC[5*k +: 5];
        if (src < 16) dv[n][src] = ev[8*n + k]; else if (n > 0) dv[n-1][src-16] = ev[8*n + k];
        src = ODD_SRC[5*k +: 5];
        if (src < 16) dv[n][src] = od[8*n + k]; else if (n > 0) dv[n-1][src-16] = od[8*n + k];
      end
  endtask

  // ---------------------------------------------------------------- stand-in front end
  // Each sampler decides v + noise > offset + code (LSB units); v is its path's eye_h[cb] at a bit
  // centre (sign of the bit), half the sum of two bits on a crossing, and 0 in electrical idle.
  localparam int L0 = 0, L1 = 1, LIDLE = 2;

  real    off [4];                     // sampler offsets, LSB
  int     stuck [4];                   // 0 none, 1 reads 0, 2 reads 1
  int     sign_lag;                    // cycles a sign change takes to act, the whole code with it
  logic [6:0] tr_act [4];              // the codes acting on the samplers
  int     lag_left [4];
  real    eye_h [2][8];                // signal at a bit centre, LSB, per path and boost code
  real    noise_a;                     // uniform noise, +- LSB
  int     an_line [MAXA];              // line prefix: L0, L1 or LIDLE a UI
  int     an_n;
  int     an_pay;                      // PRBS7 payload bits after the prefix
  int     an_fill;                     // the line after the payload
  int     an_base;                     // cycle index of the line's first bit
  int     an_lead = 64;                // steady 0 ahead of a training burst's delimiter
  place_t an_pe, an_po;
  int     an_she, an_sho;
  bit     an_centre_at_pick;           // even moves from the crossings to the centres at a pick
  logic [15:0] an_q [FE_LAT];          // words on their way through the deserialisers

  function automatic int line_at(int i);
    if (i < 0) return an_fill;
    if (i < an_n) return an_line[i];
    i -= an_n;
    if (i < an_pay) return prbs127[i % 127];
    return an_fill;
  endfunction

  function automatic real level(int i);
    int l;
    l = line_at(i);
    return l == LIDLE ? 0.0 : (l == L1 ? 1.0 : -1.0);
  endfunction

  function automatic real noise();
    return noise_a * (real'(rnd() % 2000001) / 1.0e6 - 1.0);
  endfunction

  function automatic bit decide(int s, real v);
    if (stuck[s] == 1) return 1'b0;
    if (stuck[s] == 2) return 1'b1;
    return (v + noise()) > (off[s] + real'($signed(trim_value(tr_act[s]))));
  endfunction

  // A new code acts at once, except that after a change of its sign bit the sampler reads as at
  // the code before for sign_lag cycles (doc/notes/sampler-trim-sign-settle.md).
  task automatic codes_act();
    for (int s = 0; s < 4; s++) begin
      if (tr[7*s + 6] !== tr_act[s][6] && lag_left[s] == 0) lag_left[s] = sign_lag + 1;
      if (lag_left[s] > 0) lag_left[s]--;
      if (lag_left[s] == 0) tr_act[s] = tr[7*s +: 7];
    end
  endtask

  // Cycle m's samples through the capture map, as {this word, bits of the previous word}.
  function automatic logic [31:0] analog_word(int m);
    logic [31:0] w;
    int   src, i, sh;
    real  v, h;
    place_t pl;
    w = '0;
    for (int p = 0; p < 2; p++)
      for (int k = 0; k < NS; k++) begin
        h   = eye_h[p][cb];
        src = p ? ODD_SRC[5*k +: 5] : EVEN_SRC[5*k +: 5];
        pl  = p ? an_po : an_pe;
        sh  = p ? an_sho : an_she;
        i   = 8 * (m - an_base) + k + sh;
        v   = (pl == CENTRE) ? h * level(i) : h * (level(i - 1) + level(i)) / 2.0;
        w[src < 16 ? src + 16 : src - 16] = decide(src % 16 / 4, v);
      end
    return w;
  endfunction

  task automatic standin_clear();
    for (int s = 0; s < 4; s++) begin
      off[s] = 0.0; stuck[s] = 0; tr_act[s] = tr[7*s +: 7]; lag_left[s] = 0;
    end
    sign_lag = 0;
    flat_eye(40.0);
    noise_a = 0.3;
    an_n = 0; an_pay = 0; an_fill = LIDLE;
    an_pe = CENTRE; an_she = 0; an_po = EDGE; an_sho = 1;
    an_centre_at_pick = 1'b0;
  endtask

  task automatic flat_eye(real h);
    for (int p = 0; p < 2; p++) for (int c = 0; c < 8; c++) eye_h[p][c] = h;
  endtask

  // ---------------------------------------------------------------- d, every cycle
  typedef enum {FE_HOLD, FE_STREAM, FE_ANALOG} fe_t;
  fe_t         fe_mode = FE_HOLD;
  logic [15:0] fe_fill = 'x;
  int          fe_idx  = 0;
  realtime     t_drive0, t_word0;      // d of cycle 0 driven; the first word sampled

  always @(negedge clk)
    case (fe_mode)
      FE_HOLD: d = fe_fill;
      FE_STREAM: begin
        if (fe_idx == 0) t_drive0 = $realtime;
        d = (fe_idx < ncyc) ? dv[fe_idx] : 16'h0000;
        fe_idx++;
      end
      FE_ANALOG: begin
        logic [31:0] w;
        codes_act();
        d = an_q[0];
        for (int q = 0; q < FE_LAT - 1; q++) an_q[q] = an_q[q + 1];
        w = analog_word(fe_idx);
        an_q[FE_LAT - 2] |= w[15:0];
        an_q[FE_LAT - 1] = w[31:16];
        fe_idx++;
      end
      default: d = 'x;
    endcase

  // The stand-in starts with its pipeline full of the word on d; the line begins a cycle later.
  task automatic standin_start();
    @(posedge clk);
    for (int q = 0; q < FE_LAT; q++) an_q[q] = d;
    an_base = fe_idx + 1;
    fe_mode = FE_ANALOG;
  endtask

  // A new line from the next cycle on; the caller sets the line in the same time step.
  task automatic standin_rebase();
    @(posedge clk);
    an_base = fe_idx;
  endtask

  // ---------------------------------------------------------------- observation
  logic [15:0] got [MAXW];
  int          ngot;
  int          npk;
  bit          pk_odd [8];
  logic [3:0]  pk_early [8], pk_late [8];
  logic [1:0]  pk_m [8];
  int          pk_cyc [8];
  int          cyc;
  int          unknown_any;            // unknown output bits seen after the first reset
  int          lost_other;             // path under test when a training burst ended (0 kept)
  int          done_cyc;               // cycle of the training's last edge, counted as pk_cyc
  bit          reset_done = 1'b0;

  always @(posedge ck125)
    if (rst_n === 1'b1 && word_valid === 1'b1 && ngot < MAXW) begin
      if (ngot == 0) t_word0 = $realtime;
      got[ngot] = word;
      ngot++;
    end

  function automatic logic [78:0] outputs();
    return {word, word_valid, ck125, locked, path_odd, matched, early, late, rdata, tc, cb, tr,
            cal_busy, cal_fail, train_busy, train_fail};
  endfunction

  always @(posedge clk) begin
    cyc++;
    if (rst_n === 1'b1 && dut.u_pick.pick === 1'b1 && npk < 8) begin
      pk_odd[npk] = path_odd; pk_early[npk] = early; pk_late[npk] = late; pk_m[npk] = matched;
      pk_cyc[npk] = cyc;
      npk++;
    end
    if (rst_n === 1'b1 && dut.u_train.lost === 1'b1) lost_other = dut.u_train.other;
    if (rst_n === 1'b1 && dut.u_train.done === 1'b1) done_cyc = cyc;
    if (rst_n === 1'b1 && dut.u_pick.pick === 1'b1 && an_centre_at_pick) begin
      an_pe = CENTRE;
      an_centre_at_pick = 1'b0;
    end
    if (reset_done && (^outputs()) === 1'bx) begin
      if (unknown_any == 0) $display("unknown output at %0t: %b", $time, outputs());
      unknown_any++;
    end
  end

  function automatic int unknown_outputs();
    logic [78:0] o;
    o = outputs();
    unknown_outputs = 0;
    for (int i = 0; i < 79; i++) if (o[i] !== 1'b0 && o[i] !== 1'b1) unknown_outputs++;
  endfunction

  // ---------------------------------------------------------------- register bus
  task automatic bus_write(logic [4:0] a, logic [7:0] v);
    @(negedge clk);
    addr = a; wdata = v; we = 1'b1;
    @(negedge clk);
    we = 1'b0;
  endtask

  // rdata is registered: it holds the register addressed at the previous edge.
  task automatic bus_read(logic [4:0] a, output logic [7:0] v);
    @(negedge clk);
    addr = a;
    @(negedge clk);
    v = rdata;
  endtask

  // Every register but STATUS and ERROR, which change on their own or by the access under test,
  // before (0) and after (1) an access.
  logic [7:0] snap [2][32];
  task automatic snapshot(int which);
    logic [7:0] r;
    for (int a = 0; a < 32; a++) begin
      r = '0;
      if (a != ADDR_STATUS && a != ADDR_ERROR) bus_read(5'(a), r);
      snap[which][a] = r;
    end
  endtask

  function automatic string snap_diff();
    string r;
    r = "";
    for (int a = 0; a < 32; a++)
      if (snap[0][a] !== snap[1][a])
        r = $sformatf("%s reg %02h %02h->%02h;", r, a, snap[0][a], snap[1][a]);
    return r;
  endfunction

  // ---------------------------------------------------------------- stream-level model
  logic [15:0] expw [MAXW];
  int          nexp;
  int          nburst;
  bit          ex_odd [8];
  int          ex_early [8];
  int          ex_ce, ex_co;           // both paths' early counts, of the last burst modelled
  logic [1:0]  ex_m [8];

  function automatic bit is_delim(bit p, int m);   // p: 0 even, 1 odd
    if (m < 0 || m + DW > ntx) return 1'b0;
    for (int i = 0; i < DW; i++) if ((p ? od[m+i] : ev[m+i]) !== DELIM[i]) return 1'b0;
    return 1'b1;
  endfunction

  function automatic int find_delim(bit p, int start);
    for (int m = start; m + DW <= ntx; m++) if (is_delim(p, m)) return m;
    return -1;
  endfunction

  function automatic int spread_of(int e);
    return (2 * e > NTRANS) ? 2 * e - NTRANS : NTRANS - 2 * e;
  endfunction

  // One burst whose idle (arming) run starts at sample `start`: the expected pick, counts and
  // words, under the burst length and runmax the burst was picked with.
  task automatic model_burst(int start, int blen, int rmax);
    int me, mo, c_e, c_o, c0, ce, co, m, run, w;
    bit use_e, use_o, kodd, last, bt;
    logic [15:0] wd;
    me = find_delim(1'b0, start);
    mo = find_delim(1'b1, start);
    c_e = me < 0 ? 1 << 30 : (me + DW - 1) / NS;     // cycle in which the last bit arrives
    c_o = mo < 0 ? 1 << 30 : (mo + DW - 1) / NS;
    c0 = c_e < c_o ? c_e : c_o;
    use_e = me >= 0 && c_e <= c0 + 1;                // inside the one-word window
    use_o = mo >= 0 && c_o <= c0 + 1;
    ce = 0; co = 0;
    for (int i = 0; i < DW - 1; i++)
      if (DELIM[i] != DELIM[i+1]) begin
        if (use_e && od[me + i] == DELIM[i])     ce++;  // odd sample between even i and i+1
        if (use_o && ev[mo + i + 1] == DELIM[i]) co++;  // even sample between odd i and i+1
      end
    kodd = (use_e && use_o) ? (spread_of(co) < spread_of(ce)) : use_o;
    ex_ce = ce; ex_co = co;
    ex_odd[nburst] = kodd;
    ex_early[nburst] = kodd ? co : ce;
    ex_m[nburst] = {use_o, use_e};
    nburst++;
    m = (kodd ? mo : me) + DW;                        // payload bit 0
    run = 0; last = 1'b0; w = 0;
    while (!last) begin
      for (int i = 0; i < 16; i++) begin
        bt = (m < ntx) ? (kodd ? od[m] : ev[m]) : 1'b0;
        wd[i] = bt;
        run = bt ? 0 : run + 1;
        if (blen == 0 && run >= rmax) last = 1'b1;
        m++;
      end
      expw[nexp] = wd; nexp++; w++;
      if (blen != 0 && w == blen) last = 1'b1;
    end
  endtask

  // ---------------------------------------------------------------- case runner
  int ncases = 0, nfail = 0;

  task automatic report(string name, string why, string pass_detail = "");
    ncases++;
    if (why == "") $display("case %s PASS%s", name, pass_detail);
    else begin
      nfail++;
      $display("case %s FAIL %s", name, why);
    end
  endtask

  // A construction check that failed is a failed case too: the case would prove nothing.
  task automatic refuse(string name, string why);
    report(name, {"construction: ", why});
  endtask

  // Reset, then burst_len and runmax through the bus. Until the case's own line starts, d holds
  // all ones, so no zero run arms a search early.
  task automatic do_reset(int bl, int rm);
    fe_mode = FE_HOLD;
    fe_fill = 'x;
    addr = '0; wdata = '0; we = 1'b0;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    fe_fill = 16'hFFFF;
    @(negedge clk);
    rst_n = 1'b1;
    ngot = 0; npk = 0; nexp = 0; nburst = 0; lost_other = -1;
    reset_done = 1'b1;
    standin_clear();
    bus_write(ADDR_BURST_LEN, 8'(bl));
    bus_write(ADDR_RUNMAX, 8'(rm));
  endtask

  task automatic drive_start();
    pack();
    fe_idx  = 0;
    fe_mode = FE_STREAM;
  endtask

  task automatic drive_wait();
    wait (fe_idx >= ncyc + FLUSH);
  endtask

  task automatic drive();
    drive_start();
    drive_wait();
  endtask

  // Compare the observed words and picks with the model's; payload: the sent bits that the
  // kept path's words must equal, from payload bit 0 (npay bits from tx index pay0; -1: none).
  task automatic judge(string name, int pay0, int npay, string extra = "");
    string why;
    why = "";
    if (npk != nburst) why = $sformatf("%s picks %0d expected %0d;", why, npk, nburst);
    for (int b = 0; b < nburst && b < npk; b++) begin
      if (pk_odd[b] != ex_odd[b])
        why = $sformatf("%s burst %0d path %0d expected %0d;", why, b, pk_odd[b], ex_odd[b]);
      if (pk_early[b] != ex_early[b] || pk_late[b] != NTRANS - ex_early[b])
        why = $sformatf("%s burst %0d early/late %0d/%0d expected %0d/%0d;", why, b,
                        pk_early[b], pk_late[b], ex_early[b], NTRANS - ex_early[b]);
      if (pk_m[b] != ex_m[b])
        why = $sformatf("%s burst %0d matched %b expected %b;", why, b, pk_m[b], ex_m[b]);
    end
    if (ngot != nexp) why = $sformatf("%s words %0d expected %0d;", why, ngot, nexp);
    for (int w = 0; w < nexp && w < ngot; w++)
      if (got[w] !== expw[w]) begin
        why = $sformatf("%s word %0d %h expected %h;", why, w, got[w], expw[w]);
        break;
      end
    // The first burst's words against the sent payload bits, from payload bit 0 (R2).
    if (npay > 0)
      for (int i = 0; i < npay; i++)
        if (i / 16 >= ngot || got[i/16][i%16] !== tx[pay0 + i]) begin
          why = $sformatf("%s payload bit %0d wrong or missing;", why, i);
          break;
        end
    // Latency: from the ck250 edge that captures the d word holding the first word's last bit
    // (sample pay0 + 15 of the kept path) to the ck125 edge that samples that word.
    report(name, why, $sformatf(" picks=%0d path=%0d early=%0d late=%0d words=%0d lat_ns=%0.0f%s",
                                npk, npk ? pk_odd[0] : 0, npk ? pk_early[0] : 0,
                                npk ? pk_late[0] : 0, ngot,
                                t_word0 - (t_drive0 + 4.0 * ((pay0 + 15) / 8) + 2.0), extra));
  endtask

  // ---------------------------------------------------------------- register helpers
  function automatic logic [6:0] code_of(int v);
    return trim_code(9'(v));
  endfunction

  task automatic read_err(output logic [7:0] e);
    bus_read(ADDR_ERROR, e);
  endtask

  // A refused write: only the expected ERROR bit is set, every other register is unchanged;
  // then a write to ERROR clears it.
  task automatic bad_write(string name, logic [4:0] a, logic [7:0] v, int bit_expected,
                           inout string why);
    logic [7:0] e, st;
    snapshot(0);
    bus_write(a, v);
    read_err(e);
    bus_read(ADDR_STATUS, st);
    snapshot(1);
    if (e !== 8'(1 << bit_expected))
      why = $sformatf("%s %s: ERROR %02h expected %02h;", why, name, e, 8'(1 << bit_expected));
    if (st[7] !== 1'b1) why = $sformatf("%s %s: STATUS bit 7 clear;", why, name);
    why = {why, snap_diff()};
    bus_write(ADDR_ERROR, 8'h00);
    read_err(e);
    if (e !== 8'h00) why = $sformatf("%s %s: ERROR %02h after the clearing write;", why, name, e);
  endtask

  // ---------------------------------------------------------------- trim and training runs
  int t_start;

  task automatic run_trim(int limit, output int dur);
    bus_write(ADDR_CONTROL, 8'(1 << CTL_TRIM_START));
    t_start = cyc;
    while (cal_busy !== 1'b0 && cyc - t_start < limit) @(posedge clk);
    dur = cyc - t_start;
  endtask

  // The trim's result read back, against the expected code and cal_fail of each sampler.
  int          exp_code [4];
  bit          exp_fail [4];
  int          exp_tol;                // codes off the expected one that are accepted
  logic [7:0]  codes [4];
  logic [3:0]  cf;

  task automatic expect_trim(int c0, int c1, int c2, int c3, logic [3:0] fails);
    exp_code[0] = c0; exp_code[1] = c1; exp_code[2] = c2; exp_code[3] = c3;
    exp_tol = 0;
    for (int s = 0; s < 4; s++) exp_fail[s] = fails[s];
  endtask

  function automatic string trim_expect();
    string r;
    r = "";
    for (int s = 0; s < 4; s++) begin
      if (cf[s] !== exp_fail[s]) r = $sformatf("%s cal_fail[%0d] %b;", r, s, cf[s]);
      if (codes[s][7] !== 1'b0 || $signed(trim_value(codes[s][6:0])) > exp_code[s] + exp_tol
          || $signed(trim_value(codes[s][6:0])) < exp_code[s] - exp_tol)
        r = $sformatf("%s trim %0d = %0d expected %0d;", r, s,
                      $signed(trim_value(codes[s][6:0])), exp_code[s]);
    end
    return r;
  endfunction

  task automatic read_trims();
    logic [7:0] v;
    for (int s = 0; s < 4; s++) begin bus_read(ADDR_TRIM0 + 5'(s), v); codes[s] = v; end
    bus_read(ADDR_CAL_FAIL, v);
    cf = v[3:0];
  endtask

  // Both paths' eye per boost code, and one path's.
  task automatic set_eye(real h0, real h1, real h2, real h3, real h4, real h5, real h6, real h7);
    set_path_eye(0, h0, h1, h2, h3, h4, h5, h6, h7);
    set_path_eye(1, h0, h1, h2, h3, h4, h5, h6, h7);
  endtask

  task automatic set_path_eye(int p, real h0, real h1, real h2, real h3, real h4, real h5, real h6,
                              real h7);
    eye_h[p][0] = h0; eye_h[p][1] = h1; eye_h[p][2] = h2; eye_h[p][3] = h3;
    eye_h[p][4] = h4; eye_h[p][5] = h5; eye_h[p][6] = h6; eye_h[p][7] = h7;
  endtask

  // Line of a training burst: steady 0, the delimiter, npay bits of PRBS7 from the seed, steady
  // 0. With npay = 0, electrical idle follows the delimiter.
  task automatic training_line(int npay);
    an_n = 0;
    repeat (an_lead) begin an_line[an_n] = L0; an_n++; end
    for (int i = 0; i < DW; i++) begin an_line[an_n] = DELIM[i]; an_n++; end
    an_pay  = npay;
    an_fill = npay > 0 ? L0 : LIDLE;
  endtask

  logic [7:0] trims_before [4];

  // npay < 0: no burst, the line stays as it is.
  task automatic run_training(int npay, int limit, output int dur);
    logic [7:0] r;
    for (int s = 0; s < 4; s++) begin bus_read(ADDR_TRIM0 + 5'(s), r); trims_before[s] = r; end
    bus_write(ADDR_CONTROL, 8'(1 << CTL_TRAIN_START));
    t_start = cyc;
    if (npay >= 0) begin
      standin_rebase();
      training_line(npay);
    end
    while (train_busy !== 1'b0 && cyc - t_start < limit) @(posedge clk);
    dur = cyc - t_start;
  endtask

  // ---------------------------------------------------------------- training reference
  // A path's margin at a boost code on the stand-in, trim LSBs (-1: errors at k = 0): the largest
  // even k at which both its samplers, at their codes before the training + k and - k (clipped
  // at the rails), stay inside its eye less the noise on both sides. A path on the crossings
  // reads its transitions at random or as the same level, so it fails at k = 0.
  // Icarus crashes on a return from inside these loops, so a flag ends them.
  function automatic int path_margin(bit p, int c);
    int  best;
    bit  fails;
    real room, t;
    if ((p ? an_po : an_pe) != CENTRE) return -1;
    room  = eye_h[p][c] - noise_a;
    best  = -1;
    fails = 1'b0;
    for (int k = 0; k <= 62 && !fails; k += 2) begin
      for (int s = p; s < 4; s += 2)
        for (int sg = -1; sg <= 1; sg += 2) begin
          t = off[s] + real'($signed(trim_value(trim_code(
                9'($signed(trim_value(trims_before[s][6:0])) + sg * k)))));
          if (!(t < room && t > -room)) fails = 1'b1;
        end
      if (!fails) best = k;
    end
    return best;
  endfunction

  // A code's margin is the better path's; the kept path gives it on a tie.
  function automatic int margin_ref(bit kept, int c);
    int a, b;
    a = path_margin(kept, c);
    b = path_margin(!kept, c);
    return b > a ? b : a;
  endfunction

  function automatic bit path_ref(bit kept, int c);
    if (margin_ref(kept, c) < 0) return 1'b0;
    return path_margin(!kept, c) > path_margin(kept, c) ? !kept : kept;
  endfunction

  function automatic logic [7:0] margin_expect(bit kept, int c);
    return margin_ref(kept, c) < 0 ? MARGIN_FAIL : 8'(margin_ref(kept, c));
  endfunction

  // Code c's margin: the better path's, or the kept path's alone.
  function automatic int margin_of(bit kept, bit alone, int c);
    return alone ? path_margin(kept, c) : margin_ref(kept, c);
  endfunction

  // Expected code: the centre of the codes whose margin lies within one step (2 LSB) of the
  // largest, from the first to the last, an even count rounded up to the larger boost; -1 when no
  // code passes.
  function automatic int centre_expect(bit kept, bit alone);
    int bestk, first, last;
    bestk = -1;
    for (int c = 0; c < 8; c++)
      if (margin_of(kept, alone, c) > bestk) bestk = margin_of(kept, alone, c);
    if (bestk < 0) return -1;
    first = -1;
    for (int c = 0; c < 8; c++)
      if (margin_of(kept, alone, c) >= 0 && margin_of(kept, alone, c) + 2 >= bestk) begin
        if (first < 0) first = c;
        last = c;
      end
    return (first + last + 1) / 2;
  endfunction

  function automatic int code_expect(bit kept);
    return centre_expect(kept, 1'b0);
  endfunction

  // A code that the kept path alone would give (the rule before both paths were measured).
  function automatic int code_kept_only(bit kept);
    return centre_expect(kept, 1'b1);
  endfunction

  // The training's result against the stand-in's eye: the pick, margins and their paths, code,
  // and the codes it leaves.
  task automatic judge_training(string name, bit kept, bit expect_fail, int expect_cause,
                                int ctle_before, inout string why);
    logic [7:0] m, mp, tres, ctle, st, trv [4];
    int best;
    best = code_expect(kept);
    if (expect_cause != 1 && (npk < 1 || pk_odd[0] !== kept))
      why = $sformatf("%s picks %0d, path %b expected %b;", why, npk, pk_odd[0], kept);
    for (int c = 0; c < 8; c++) begin
      bus_read(ADDR_MARGIN0 + 5'(c), m);
      if (expect_cause == 0 && m !== margin_expect(kept, c))
        why = $sformatf("%s margin %0d = %02h expected %02h;", why, c, m, margin_expect(kept, c));
    end
    bus_read(ADDR_MARGIN_PATH, mp);
    if (expect_cause == 0)
      for (int c = 0; c < 8; c++)
        if (mp[c] !== path_ref(kept, c))
          why = $sformatf("%s margin %0d from path %b expected %b;", why, c, mp[c],
                          path_ref(kept, c));
    bus_read(ADDR_TRAIN, tres);
    bus_read(ADDR_CTLE, ctle);
    bus_read(ADDR_STATUS, st);
    for (int s = 0; s < 4; s++) begin bus_read(ADDR_TRIM0 + 5'(s), m); trv[s] = m; end
    if (train_fail !== expect_fail) why = $sformatf("%s train_fail %b;", why, train_fail);
    if (st[6] !== expect_fail || st[5] !== 1'b1) why = $sformatf("%s STATUS %02h;", why, st);
    if (tres[6:4] !== 3'(expect_cause)) why = $sformatf("%s TRAIN cause %03b;", why, tres[6:4]);
    if (!expect_fail) begin
      if (tres[3] !== path_ref(kept, best))
        why = $sformatf("%s TRAIN path %b expected %b;", why, tres[3], path_ref(kept, best));
      if (tres[2:0] !== 3'(best) || ctle !== 8'(best))
        why = $sformatf("%s TRAIN code %0d CTLE %0d expected %0d;", why, tres[2:0], ctle, best);
    end else if (ctle !== 8'(ctle_before))
      why = $sformatf("%s CTLE %0d, not restored to %0d;", why, ctle, ctle_before);
    if (cb !== ctle[2:0]) why = $sformatf("%s cb %0d against CTLE %0d;", why, cb, ctle);
    for (int s = 0; s < 4; s++)
      if (tr[7*s +: 7] !== trv[s][6:0] || trv[s] !== trims_before[s])
        why = $sformatf("%s tr %0d = %02h, TRIM %02h, before %02h;", why, s, tr[7*s +: 7],
                        trv[s], trims_before[s]);
  endtask

  // ---------------------------------------------------------------- cases
  int          n_d, pay0, unk, dur, g0;
  string       nm, why;
  logic [7:0]  v, e;
  bit          armed_seen;

  initial begin
    standin_clear();

    // Reset: every output known during reset (with d unknown) and after it.
    rst_n = 1'b0;
    fe_fill = 'x;
    repeat (2) @(negedge clk);
    unk = unknown_outputs();
    fe_fill = 16'h0000;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    unk += unknown_outputs();
    report("reset", unk == 0 ? "" : $sformatf("%0d output bits unknown", unk),
           " every output known during and after reset");
    $display("reset_unknown_outputs = %0d", unk);
    reset_done = 1'b1;

    // Register reset values, every address (unmapped ones read 0). A second reset undoes the
    // writes of do_reset.
    do_reset(0, 32);
    rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    why = "";
    for (int a = 0; a < 32; a++) begin
      logic [7:0] x;
      bus_read(5'(a), v);
      x = 8'h00;
      if (a == ADDR_TERM)    x = 8'(TERM_RESET);
      if (a == ADDR_CTLE)    x = 8'(CTLE_RESET);
      if (a == ADDR_RUNMAX)  x = RUNMAX_RESET;
      if (a == ADDR_TIMEOUT) x = TIMEOUT_RESET;
      if (a >= ADDR_MARGIN0 && a < ADDR_MARGIN0 + 8) x = MARGIN_NONE;
      if (v !== x) why = $sformatf("%s reg %02h = %02h expected %02h;", why, a, v, x);
    end
    if (tc !== TERM_RESET || cb !== CTLE_RESET || tr !== '0) why = {why, " codes at reset;"};
    report("reg_reset_values", why);

    // Writable registers read back what was written.
    do_reset(0, 32);
    why = "";
    bus_write(ADDR_TERM, 8'd6);      bus_write(ADDR_CTLE, 8'd1);
    bus_write(ADDR_TRIM0, 8'h45);    bus_write(ADDR_TRIM0 + 5'd3, 8'h3F);
    bus_write(ADDR_RUNMAX, 8'(RUNMAX_MIN));  bus_write(ADDR_BURST_LEN, 8'd255);
    bus_write(ADDR_TIMEOUT, 8'd4);   bus_write(ADDR_CONTROL, 8'(1 << CTL_CHECK_EN));
    bus_read(ADDR_TERM, v);          if (v !== 8'd6)   why = {why, " TERM;"};
    bus_read(ADDR_CTLE, v);          if (v !== 8'd1)   why = {why, " CTLE;"};
    bus_read(ADDR_TRIM0, v);         if (v !== 8'h45)  why = {why, " TRIM0;"};
    bus_read(ADDR_TRIM0 + 5'd3, v);  if (v !== 8'h3F)  why = {why, " TRIM3;"};
    bus_read(ADDR_RUNMAX, v);        if (v !== 8'(RUNMAX_MIN)) why = {why, " RUNMAX;"};
    bus_read(ADDR_BURST_LEN, v);     if (v !== 8'd255) why = {why, " BURST_LEN;"};
    bus_read(ADDR_TIMEOUT, v);       if (v !== 8'd4)   why = {why, " TIMEOUT;"};
    bus_read(ADDR_CONTROL, v);       if (v !== 8'(1 << CTL_CHECK_EN)) why = {why, " CONTROL;"};
    bus_read(ADDR_ERROR, v);         if (v !== 8'h00)  why = {why, " ERROR;"};
    if (tc !== 3'd6 || cb !== 3'd1 || tr[6:0] !== 7'h45 || tr[27:21] !== 7'h3F)
      why = {why, " code outputs;"};
    report("reg_write_read", why);

    // ------------------------------------------------------------ data path
    // R3: the delimiter's last bit at each of the 8 alignments, on each path; the other path on
    // the crossings, so the kept path's counts split. burst_len 8: 127 PRBS7 bits and one idle.
    for (int p = 0; p < 2; p++)
      for (int a = 0; a < NS; a++) begin
        do_reset(8, 32);
        tx_clear();
        n_d = 41 + a;                    // (41 + 15) % 8 = 0: last bit at alignment a
        tx_zeros(n_d); tx_delim(); pay0 = ntx; tx_prbs(127, 0); tx_zeros(40);
        if (p == 0) make_paths(CENTRE, 0, EDGE, 1);  // odd sample k on the crossing after bit k
        else        make_paths(EDGE, 0, CENTRE, 0);  // even sample k on the crossing before bit k
        model_burst(0, 8, 32);
        if (p == 0) nm = $sformatf("align_even_%0d", a);
        else        nm = $sformatf("align_odd_%0d", a);
        if (ex_odd[0] != p) refuse(nm, "the edge path matched and won");
        else begin
          drive();
          judge(nm, pay0, 127);
        end
      end

    // R4: both paths match the same bits: counts (T,0) and (0,T) tie, the tie goes to even.
    do_reset(8, 32);
    tx_clear(); tx_zeros(45); tx_delim(); pay0 = ntx; tx_prbs(127, 5); tx_zeros(40);
    make_paths(CENTRE, 0, CENTRE, 0);
    model_burst(0, 8, 32);
    if (ex_m[0] != 2'b11 || ex_odd[0]) refuse("tie_same_bit", "not a tie of two matches");
    else begin drive(); judge("tie_same_bit", pay0, 127); end

    // Both match, odd one sample ahead, its last bit in the cycle before even's: a tie, even.
    do_reset(8, 32);
    tx_clear(); tx_zeros(49); tx_delim(); pay0 = ntx; tx_prbs(127, 9); tx_zeros(40);
    make_paths(CENTRE, 0, CENTRE, 1);
    model_burst(0, 8, 32);
    if (ex_m[0] != 2'b11 || ex_odd[0]) refuse("tie_odd_ahead", "not a tie of two matches");
    else begin drive(); judge("tie_odd_ahead", pay0, 127); end

    // Both match a few samples apart, counts unequal: the path nearer an even split is kept, odd
    // in the first case, even in the second. With both paths exact, their in-between samples
    // differ only where they reach into the idle or the payload, so the case takes the first
    // payload phase (0..126) and shift (-7..7 samples) that decides as meant with the package's
    // delimiter.
    for (int want = 1; want >= 0; want--) begin
      int sh, sk;
      nm = want ? "counts_odd_kept" : "counts_even_kept";
      sh = 0;
      for (int k = 0; k < 127 && sh == 0; k++)
        for (int s = -7; s <= 7 && sh == 0; s++) begin
          if (s == 0) continue;
          nexp = 0; nburst = 0;
          tx_clear(); tx_zeros(47); tx_delim(); tx_prbs(127, k); tx_zeros(40);
          make_paths(CENTRE, 0, CENTRE, s);
          model_burst(0, 8, 32);
          if (ex_m[0] == 2'b11 && ex_odd[0] == want && spread_of(ex_ce) != spread_of(ex_co)) begin
            sh = s; sk = k;
          end
        end
      do_reset(8, 32);
      tx_clear(); tx_zeros(47); tx_delim(); pay0 = ntx; tx_prbs(127, sk); tx_zeros(40);
      make_paths(CENTRE, 0, CENTRE, sh);
      model_burst(0, 8, 32);
      if (sh == 0) refuse(nm, "no payload phase and shift decides as meant");
      else begin drive(); judge(nm, pay0, 127, $sformatf(" phase=%0d shift=%0d", sk, sh)); end
    end

    // Idle noise after reset holding a false delimiter on both paths, then runmax + 16 zeros and
    // a real burst: only the real one taken.
    do_reset(8, 32);
    tx_clear(); tx_zeros(80); tx_zeros(48); n_d = ntx; tx_delim(); pay0 = ntx; tx_prbs(127, 30);
    tx_zeros(40);
    make_paths(CENTRE, 0, EDGE, 1);
    for (int k = 0; k < 80; k++) begin
      ev[k] = rnd() & 1; od[k] = rnd() & 1;
      if (k >= 6 && !(ev[k-1] | ev[k-2] | ev[k-3] | ev[k-4] | ev[k-5] | ev[k-6])) ev[k] = 1'b1;
      if (k >= 6 && !(od[k-1] | od[k-2] | od[k-3] | od[k-4] | od[k-5] | od[k-6])) od[k] = 1'b1;
    end
    for (int i = 0; i < DW; i++) begin ev[30 + i] = DELIM[i]; od[37 + i] = DELIM[i]; end
    model_burst(80, 8, 32);
    if (find_delim(1'b0, 0) != 30 || find_delim(1'b1, 0) != 37)
      refuse("idle_noise_false_delimiter", "no false delimiter in the noise");
    else begin drive(); judge("idle_noise_false_delimiter", pay0, 127); end

    // R11: two zero words (32 zeros = runmax) and then the delimiter's bits inside a burst of 11
    // words: not cut, no new burst inside it. After it a gap of 8 zeros: too short to re-arm.
    do_reset(11, 32);
    tx_clear(); tx_zeros(43); tx_delim(); pay0 = ntx;
    tx_prbs(48, 3); tx_word(16'h0000); tx_word(16'h0000); tx_word(DELIM); tx_prbs(79, 60);
    tx_bit(1'b1); tx_zeros(8); tx_delim(); tx_prbs(64, 20); tx_zeros(40);
    make_paths(CENTRE, 0, EDGE, 1);
    model_burst(0, 11, 32);
    drive();
    judge("zero_words_burst_len", pay0, 176);

    // Three zero words (48 zeros, past runmax) and the delimiter inside a burst of 12 words.
    do_reset(12, 32);
    tx_clear(); tx_zeros(43); tx_delim(); pay0 = ntx;
    tx_prbs(32, 7); tx_word(16'h0000); tx_word(16'h0000); tx_word(16'h0000); tx_word(DELIM);
    tx_prbs(80, 90); tx_zeros(40);
    make_paths(EDGE, 0, CENTRE, 0);
    model_burst(0, 12, 32);
    drive();
    judge("zero_run_48_burst_len", pay0, 192);

    // A long idle (600 zeros, past the zero-run counter's range) before the burst.
    do_reset(8, 255);
    tx_clear(); tx_zeros(600); tx_delim(); pay0 = ntx; tx_prbs(127, 40); tx_zeros(40);
    make_paths(EDGE, 0, CENTRE, 0);
    model_burst(0, 8, 255);
    drive();
    judge("long_idle_runmax255", pay0, 127);

    // R11: the shortest gap, runmax + 16 zeros from the last payload bit to the next delimiter,
    // with burst_len and with the end on runmax zeros, at runmax 32 and 16. Beyond the
    // interface: a gap of runmax alone, at runmax 32. Last, the smallest runmax.
    for (int mode = 0; mode < 8; mode++) begin
      int rm, bl, gap;
      rm = (mode < 2 || mode == 4 || mode == 5) ? 32 : (mode < 4 ? 16 : RUNMAX_MIN);
      bl = (mode % 2 == 0) ? 8 : 0;
      gap = (mode == 4 || mode == 5) ? rm : rm + 16;
      if (bl != 0) nm = $sformatf("gap%0d_runmax%0d_burst_len", gap, rm);
      else         nm = $sformatf("gap%0d_runmax%0d_zero_run", gap, rm);
      do_reset(bl, rm);
      tx_clear(); tx_zeros(rm + 9); tx_delim(); pay0 = ntx; tx_prbs(127, 11); tx_bit(1'b1);
      g0 = ntx; tx_zeros(gap); tx_delim(); tx_prbs(128, 77); tx_zeros(rm + 40);
      make_paths(CENTRE, 0, EDGE, 1);
      model_burst(0, bl, rm);
      model_burst(g0, bl, rm);
      drive();
      judge(nm, pay0, 128);
    end

    // ------------------------------------------------------------ L4: registers written mid-burst
    // burst_len 8 lowered to 2 after the fourth word: the burst still ends after 8 words, the
    // next burst after 2 (doc/design_review.rst, L4).
    do_reset(8, 32);
    tx_clear(); tx_zeros(45); tx_delim(); pay0 = ntx; tx_prbs(128, 0);
    g0 = ntx; tx_zeros(64); tx_delim(); tx_prbs(64, 50); tx_zeros(80);
    make_paths(CENTRE, 0, EDGE, 1);
    model_burst(0, 8, 32);
    model_burst(g0, 2, 32);
    drive_start();
    wait (ngot >= 4);
    bus_write(ADDR_BURST_LEN, 8'd2);
    drive_wait();
    judge("l4_burst_len_8_to_2", pay0, 128);

    // burst_len 2 raised to 6 just after the pick: 2 words, then 6.
    do_reset(2, 32);
    tx_clear(); tx_zeros(45); tx_delim(); pay0 = ntx; tx_prbs(64, 3);
    g0 = ntx; tx_zeros(64); tx_delim(); tx_prbs(112, 70); tx_zeros(80);
    make_paths(EDGE, 0, CENTRE, 0);
    model_burst(0, 2, 32);
    model_burst(g0, 6, 32);
    drive_start();
    wait (npk >= 1);
    bus_write(ADDR_BURST_LEN, 8'd6);
    drive_wait();
    judge("l4_burst_len_2_to_6", pay0, 32);

    // runmax 32 lowered to its smallest in a default-mode burst holding a legal 12-zero run: not
    // cut there, it ends on 32 zeros; the next burst ends on the smallest runmax.
    do_reset(0, 32);
    tx_clear(); tx_zeros(45); tx_delim(); pay0 = ntx; tx_prbs(40, 0); tx_zeros(12); tx_bit(1'b1);
    tx_prbs(60, 40); tx_bit(1'b1);
    g0 = ntx; tx_zeros(64); tx_delim(); tx_prbs(80, 10); tx_bit(1'b1); tx_zeros(80);
    make_paths(CENTRE, 0, EDGE, 1);
    model_burst(0, 0, 32);
    model_burst(g0, 0, RUNMAX_MIN);
    drive_start();
    wait (npk >= 1);
    bus_write(ADDR_RUNMAX, 8'(RUNMAX_MIN));
    drive_wait();
    judge("l4_runmax_lowered", pay0, 114);

    // runmax raised from its smallest to 32 mid-burst: the burst ends on the smallest run, the
    // next one keeps its 12-zero run and ends on 32.
    do_reset(0, RUNMAX_MIN);
    tx_clear(); tx_zeros(45); tx_delim(); pay0 = ntx; tx_prbs(80, 20); tx_bit(1'b1);
    g0 = ntx; tx_zeros(40); tx_delim(); tx_prbs(40, 0); tx_zeros(12); tx_bit(1'b1);
    tx_prbs(60, 40); tx_bit(1'b1); tx_zeros(80);
    make_paths(CENTRE, 0, EDGE, 1);
    model_burst(0, 0, RUNMAX_MIN);
    model_burst(g0, 0, 32);
    drive_start();
    wait (npk >= 1);
    bus_write(ADDR_RUNMAX, 8'd32);
    drive_wait();
    judge("l4_runmax_raised", pay0, 81);

    // ------------------------------------------------------------ PRBS7 checker
    // burst_len 8, payload PRBS7 from the seed: no error; payload bit 0 flipped: exactly one
    // (doc/design_review.rst, R2); the last bit flipped: one; checker disabled: none counted.
    for (int m = 0; m < 4; m++) begin
      int flip, expect_n;
      flip = (m == 1) ? 0 : (m == 2 ? 127 : -1);
      expect_n = (m == 1 || m == 2) ? 1 : 0;
      case (m)
        0: nm = "prbs_clean";
        1: nm = "prbs_bit0_flipped";
        2: nm = "prbs_last_bit_flipped";
        default: nm = "prbs_checker_disabled";
      endcase
      do_reset(8, 32);
      bus_write(ADDR_CONTROL, m == 3 ? 8'h00 : 8'(1 << CTL_CHECK_EN));
      tx_clear(); tx_zeros(45); tx_delim(); pay0 = ntx; tx_prbs(128, 0); tx_zeros(48);
      if (flip >= 0) tx[pay0 + flip] = !tx[pay0 + flip];
      if (m == 3) tx[pay0 + 5] = !tx[pay0 + 5];
      make_paths(CENTRE, 0, EDGE, 1);
      model_burst(0, 8, 32);
      drive();
      why = "";
      bus_read(ADDR_ERRCNT_LO, v); bus_read(ADDR_ERRCNT_HI, e);
      if ({e, v} !== 16'(expect_n)) why = $sformatf(" count %0d expected %0d;", {e, v}, expect_n);
      if (npk != 1 || ngot != 8) why = $sformatf("%s picks %0d words %0d;", why, npk, ngot);
      report(nm, why, $sformatf(" count=%0d", {e, v}));
    end

    // Default mode: the idle zeros after the last 1 are not errors. Two 0s read as 1 in the first
    // burst count, and a 1 read as 0 in the second, which waits for the next 1. Two bursts
    // accumulate; clear zeroes the count.
    do_reset(0, 32);
    bus_write(ADDR_CONTROL, 8'(1 << CTL_CHECK_EN));
    tx_clear(); tx_zeros(45); tx_delim(); pay0 = ntx; tx_prbs(127, 0); tx_zeros(64);
    tx[pay0 + 3] = !tx[pay0 + 3];
    tx[pay0 + 9] = !tx[pay0 + 9];
    g0 = ntx; tx_delim(); tx_prbs(127, 0); tx_zeros(64);
    tx[g0 + DW + 13] = !tx[g0 + DW + 13];
    make_paths(CENTRE, 0, EDGE, 1);
    model_burst(0, 0, 32);
    model_burst(g0 - 64, 0, 32);
    drive();
    why = "";
    bus_read(ADDR_ERRCNT_LO, v); bus_read(ADDR_ERRCNT_HI, e);
    if ({e, v} !== 16'd3) why = $sformatf(" count %0d expected 3;", {e, v});
    if (npk != 2) why = $sformatf("%s picks %0d;", why, npk);
    bus_write(ADDR_CONTROL, 8'(1 << CTL_CHECK_EN | 1 << CTL_CHECK_CLEAR));
    bus_read(ADDR_ERRCNT_LO, v); bus_read(ADDR_ERRCNT_HI, e);
    if ({e, v} !== 16'd0) why = $sformatf("%s count %0d after clear;", why, {e, v});
    report("prbs_zero_run_end", why);

    // ------------------------------------------------------------ bad register accesses
    do_reset(0, 32);
    why = "";
    for (int a = 5'h19; a <= 5'h1F; a++) bad_write($sformatf("unmapped %02h", a), 5'(a), 8'h5A,
                                                   ERR_UNMAPPED, why);
    report("bad_unmapped_address", why);

    do_reset(0, 32);
    why = "";
    bad_write("STATUS", ADDR_STATUS, 8'hFF, ERR_READONLY, why);
    bad_write("CAL_FAIL", ADDR_CAL_FAIL, 8'h0F, ERR_READONLY, why);
    bad_write("ERRCNT_LO", ADDR_ERRCNT_LO, 8'h01, ERR_READONLY, why);
    bad_write("ERRCNT_HI", ADDR_ERRCNT_HI, 8'h01, ERR_READONLY, why);
    bad_write("TRAIN", ADDR_TRAIN, 8'h07, ERR_READONLY, why);
    bad_write("MARGIN0", ADDR_MARGIN0, 8'h10, ERR_READONLY, why);
    bad_write("MARGIN7", ADDR_MARGIN0 + 5'd7, 8'h10, ERR_READONLY, why);
    bad_write("MARGIN_PATH", ADDR_MARGIN_PATH, 8'h01, ERR_READONLY, why);
    report("bad_read_only", why);

    do_reset(0, 32);
    why = "";
    bad_write("RUNMAX below its smallest", ADDR_RUNMAX, 8'(RUNMAX_MIN - 1), ERR_VALUE, why);
    bad_write("RUNMAX 0", ADDR_RUNMAX, 8'd0, ERR_VALUE, why);
    bad_write("TIMEOUT 0", ADDR_TIMEOUT, 8'd0, ERR_VALUE, why);
    bad_write("TIMEOUT 1", ADDR_TIMEOUT, 8'd1, ERR_VALUE, why);
    bad_write("TERM 8", ADDR_TERM, 8'd8, ERR_VALUE, why);
    bad_write("CTLE 16", ADDR_CTLE, 8'd16, ERR_VALUE, why);
    bad_write("TRIM2 80", ADDR_TRIM0 + 5'd2, 8'h80, ERR_VALUE, why);
    bad_write("CONTROL 10", ADDR_CONTROL, 8'h10, ERR_VALUE, why);
    bad_write("CONTROL both starts", ADDR_CONTROL, 8'h03, ERR_VALUE, why);
    if (cal_busy !== 1'b0 || train_busy !== 1'b0) why = {why, " a refused start ran;"};
    // the smallest accepted values
    bus_write(ADDR_RUNMAX, 8'(RUNMAX_MIN));
    bus_write(ADDR_TIMEOUT, 8'(TIMEOUT_MIN));
    read_err(e);
    bus_read(ADDR_RUNMAX, v);
    if (e !== 8'h00 || v !== 8'(RUNMAX_MIN)) why = {why, " the smallest RUNMAX or TIMEOUT refused;"};
    report("bad_value", why);

    // A start while busy, and code writes while the trim or the training owns the codes.
    // Sampler 3 reads 1 always, so the trim runs to its time-out past the accesses.
    do_reset(0, 32);
    standin_start();
    off[0] = 12.5; off[1] = -40.5; off[2] = -0.5; stuck[3] = 2;
    bus_write(ADDR_CONTROL, 8'(1 << CTL_TRIM_START));
    why = "";
    bad_write("trim start during trim", ADDR_CONTROL, 8'(1 << CTL_TRIM_START), ERR_BUSY, why);
    if (cal_busy !== 1'b1) why = {why, " trim over before its busy case ran;"};
    bus_write(ADDR_CONTROL, 8'(1 << CTL_TRAIN_START));
    read_err(e);
    if (e !== 8'(1 << ERR_BUSY) || train_busy !== 1'b0) why = {why, " training started in a trim;"};
    bus_write(ADDR_ERROR, 8'h00);
    bus_write(ADDR_TRIM0 + 5'd1, 8'h05);
    read_err(e);
    if (e !== 8'(1 << ERR_OWNED)) why = $sformatf("%s TRIM1 write in a trim: ERROR %02h;", why, e);
    bus_write(ADDR_ERROR, 8'h00);
    bus_write(ADDR_TERM, 8'd5);                      // the termination is never owned
    read_err(e);
    bus_read(ADDR_TERM, v);
    if (e !== 8'h00 || v !== 8'd5) why = {why, " TERM write in a trim refused;"};
    while (cal_busy === 1'b1) @(posedge clk);
    read_trims();
    expect_trim(-12, 41, 1, 0, 4'b1000);
    why = {why, trim_expect()};
    report("busy_trim", why);

    // The same during a training that waits for its burst (time-out 16320 cycles).
    do_reset(0, 32);
    bus_write(ADDR_TIMEOUT, 8'd255);
    bus_write(ADDR_CONTROL, 8'(1 << CTL_TRAIN_START));
    why = "";
    bad_write("trim start during training", ADDR_CONTROL, 8'(1 << CTL_TRIM_START), ERR_BUSY, why);
    bad_write("training start during training", ADDR_CONTROL, 8'(1 << CTL_TRAIN_START),
              ERR_BUSY, why);
    bad_write("CTLE during training", ADDR_CTLE, 8'd6, ERR_OWNED, why);
    bad_write("TRIM3 during training", ADDR_TRIM0 + 5'd3, 8'd6, ERR_OWNED, why);
    if (train_busy !== 1'b1) why = {why, " training over before its busy cases ran;"};
    if (cal_busy !== 1'b0) why = {why, " a trim started in a training;"};
    report("busy_training", why);

    // ------------------------------------------------------------ offset trim (stand-in)
    // Offsets of +-x.5 LSB with +-0.3 LSB of noise: the result is exact, ceil(-offset).
    do_reset(0, 32);
    standin_start();
    off[0] = 12.5; off[1] = -40.5; off[2] = -0.5; off[3] = 58.5;
    run_trim(8192, dur);
    read_trims();
    expect_trim(-12, 41, 1, -58, 4'b0000);
    why = trim_expect();
    bus_read(ADDR_STATUS, v);
    if (v[4] !== 1'b1 || v[0] !== 1'b0) why = $sformatf("%s STATUS %02h;", why, v);
    if (dur > 78 + 4 * TRIM_SIGN_WAIT) why = $sformatf("%s took %0d cycles;", why, dur);
    report("trim_converges", why, $sformatf(" cycles=%0d", dur));

    // Results from -2 to +1 and their neighbours, with the sign of every code acting SIGN_LATE
    // cycles late: each check at c-2 and c+2 that changes the sign still reads the new code.
    for (int m = 0; m < 2; m++) begin
      do_reset(0, 32);
      standin_start();
      sign_lag = SIGN_LATE;
      if (m == 0) begin off[0] = -2.5; off[1] = -1.5; off[2] = -0.5; off[3] = 0.5; end
      else        begin off[0] = 1.5;  off[1] = 2.5;  off[2] = 3.5;  off[3] = -3.5; end
      run_trim(8192, dur);
      read_trims();
      if (m == 0) expect_trim(3, 2, 1, 0, 4'b0000);
      else        expect_trim(-1, -2, -3, 4, 4'b0000);
      why = trim_expect();
      report(m ? "trim_sign_late_negative" : "trim_sign_late_positive", why,
             $sformatf(" cycles=%0d", dur));
    end

    // Results at the guard: 60 and -60 pass, 61 and -61 fail (within 2 codes of a rail) with
    // code 0, after the whole time-out (TIMEOUT_MIN x 64 cycles) and the flush.
    do_reset(0, 32);
    bus_write(ADDR_TIMEOUT, 8'(TIMEOUT_MIN));
    standin_start();
    off[0] = -59.5; off[1] = 60.5; off[2] = -60.5; off[3] = 61.5;
    run_trim(8192, dur);
    read_trims();
    expect_trim(60, -60, 0, 0, 4'b1100);
    why = trim_expect();
    if (dur < TIMEOUT_MIN * 64 - 2 || dur > TIMEOUT_MIN * 64 + TRIM_SETTLE + TRIM_SIGN_WAIT + 4)
      why = $sformatf("%s took %0d cycles;", why, dur);
    if (cal_fail !== 4'b1100) why = $sformatf("%s cal_fail port %b;", why, cal_fail);
    report("trim_rail_guard", why, $sformatf(" cycles=%0d", dur));

    // Stuck samplers (reading 1, reading 0) fail at the default time-out (4096 cycles); the
    // others pass and keep their codes.
    do_reset(0, 32);
    standin_start();
    off[0] = 3.5; off[2] = -7.5;
    stuck[1] = 2; stuck[3] = 1;
    run_trim(8192, dur);
    read_trims();
    expect_trim(-3, 0, 8, 0, 4'b1010);
    why = trim_expect();
    if (dur < 4094 || dur > 4096 + TRIM_SETTLE + TRIM_SIGN_WAIT + 4)
      why = $sformatf("%s took %0d cycles;", why, dur);
    report("trim_stuck_sampler", why, $sformatf(" cycles=%0d", dur));

    // Data on the line (R9): every majority is a coin flip, so no check passes: cal_fail on all.
    do_reset(0, 32);
    bus_write(ADDR_TIMEOUT, 8'd16);
    an_pay = 1 << 20; an_fill = L0;
    flat_eye(100.0);                                 // beyond the trim's reach
    standin_start();
    run_trim(8192, dur);
    read_trims();
    expect_trim(0, 0, 0, 0, 4'b1111);
    why = trim_expect();
    report("trim_data_on_line", why, $sformatf(" cycles=%0d", dur));

    // The TX's steady 0 instead of electrical idle: every sampler ends at the rail and fails.
    do_reset(0, 32);
    bus_write(ADDR_TIMEOUT, 8'd4);
    an_fill = L0;
    flat_eye(100.0);
    standin_start();
    run_trim(8192, dur);
    read_trims();
    expect_trim(0, 0, 0, 0, 4'b1111);
    why = trim_expect();
    report("trim_steady_zero", why, $sformatf(" cycles=%0d", dur));

    // Data on the line for the first attempts, electrical idle after: a failed check retries the
    // whole search, and a later attempt passes. An attempt that straddles the change can end one
    // code off and still pass its check at c-2 and c+2, so one code either way is accepted.
    do_reset(0, 32);
    for (int i = 0; i < 600; i++) an_line[i] = rnd() & 1;
    an_n = 600; an_fill = LIDLE;
    flat_eye(100.0);
    standin_start();
    off[0] = -20.5; off[1] = 9.5; off[2] = 0.5; off[3] = -33.5;
    run_trim(8192, dur);
    read_trims();
    expect_trim(21, -9, 0, 34, 4'b0000);
    exp_tol = 1;
    why = trim_expect();
    if (dur <= 80) why = $sformatf("%s passed in %0d cycles, on the data;", why, dur);
    report("trim_retry", why, $sformatf(" cycles=%0d", dur));

    // L3: searches armed by a steady 0 before the trim are disarmed by it, stay disarmed with
    // their zero runs clear through the trim (whose checks read 64 zeros in a row), and arm
    // only on runmax zeros after it. Noise after the trim holds a false delimiter, which is not
    // taken; the burst after 48 zeros is.
    do_reset(8, 32);
    an_fill = L0;
    standin_start();
    repeat (12) @(posedge clk);
    why = "";
    if (dut.u_even.armed !== 1'b1 || dut.u_odd.armed !== 1'b1) why = {why, " not armed before;"};
    an_fill = LIDLE;
    off[0] = 4.5; off[1] = -2.5; off[2] = 10.5; off[3] = -6.5;
    bus_write(ADDR_CONTROL, 8'(1 << CTL_TRIM_START));
    armed_seen = 1'b0;
    @(posedge clk);
    while (dut.u_off.tbusy !== 4'b0000 || cal_busy !== 1'b1 || dut.u_off.flush < TRIM_SIGN_WAIT)
    begin
      @(negedge clk);
      if (dut.u_even.armed || dut.u_odd.armed || dut.u_even.run != 0 || dut.u_odd.run != 0)
        armed_seen = 1'b1;
    end
    // The samplers sit at their results now, their signs settled, and the trim ends in
    // TRIM_SETTLE cycles: noise with short zero runs, a false delimiter in it, then the TX's
    // steady 0 and a burst. The line starts with the stand-in's next cycle.
    tx_clear();
    for (int i = 0; i < 96; i++) tx_bit((i % 5 == 4) ? 1'b1 : rnd() & 1);
    for (int i = 0; i < DW; i++) tx[40 + i] = DELIM[i];
    tx_zeros(48); tx_delim(); pay0 = ntx; tx_prbs(128, 0); tx_zeros(48);
    standin_rebase();
    for (int i = 0; i < ntx; i++) an_line[i] = tx[i];
    an_n = ntx; an_fill = L0;
    while (cal_busy === 1'b1) begin
      @(negedge clk);
      if (dut.u_even.armed || dut.u_odd.armed) armed_seen = 1'b1;
    end
    if (armed_seen) why = {why, " armed or counting in the trim;"};
    // first 8 cycles after the trim
    repeat (8) begin
      @(negedge clk);
      if (dut.u_even.armed || dut.u_odd.armed) armed_seen = 1'b1;
    end
    if (armed_seen) why = {why, " armed right after the trim;"};
    repeat (ntx / 8 + 40) @(posedge clk);
    read_trims();
    expect_trim(-4, 3, -10, 7, 4'b0000);
    why = {why, trim_expect()};
    if (npk != 1) why = $sformatf("%s picks %0d, expected the burst only;", why, npk);
    else if (pk_odd[0] !== 1'b0) why = {why, " odd kept;"};
    for (int i = 0; i < 128; i++)
      if (i / 16 >= ngot || got[i/16][i%16] !== tx[pay0 + i]) begin
        why = $sformatf("%s payload bit %0d wrong or missing (%0d words);", why, i, ngot);
        break;
      end
    report("trim_disarms_search", why);

    // A trim started during a burst ends the burst and disarms the searches.
    do_reset(0, 32);
    tx_clear(); tx_zeros(45); tx_delim(); pay0 = ntx; tx_prbs(127, 0); tx_prbs(127, 0);
    tx_prbs(127, 0); tx_zeros(48);
    make_paths(CENTRE, 0, EDGE, 1);
    drive_start();
    wait (ngot >= 2);
    bus_write(ADDR_CONTROL, 8'(1 << CTL_TRIM_START));
    why = "";
    repeat (4) @(posedge clk);
    if (locked !== 1'b0 || dut.u_pick.in_burst !== 1'b0) why = {why, " burst not ended;"};
    drive_wait();
    while (cal_busy === 1'b1) @(posedge clk);
    if (npk != 1) why = $sformatf("%s picks %0d;", why, npk);
    report("trim_ends_burst", why, $sformatf(" words=%0d", ngot));

    // ------------------------------------------------------------ CTLE training (stand-in)
    // Offsets compensated by the written trims, so the threshold is the shift. Eye per path and
    // boost code, noise +-0.3 LSB: a path's margin is the largest even k below its eye_h - 0.3
    // (path_margin). The path at the bit centres is kept, even in the first case, odd in the
    // second; the other path sits on the crossings and fails at k = 0. Codes 3 and 4 tie, and 4
    // is kept.
    // The third runs the first with the sign of every code acting SIGN_LATE cycles late.
    for (int m = 0; m < 3; m++) begin
      nm = (m == 2) ? "train_sign_late" : (m ? "train_odd_path" : "train_even_path");
      do_reset(0, 32);
      if (m == 2) sign_lag = SIGN_LATE;
      off[0] = 5.0; off[1] = -7.0; off[2] = 0.0; off[3] = 20.0;
      bus_write(ADDR_TRIM0,        {1'b0, code_of(-5)});
      bus_write(ADDR_TRIM0 + 5'd1, {1'b0, code_of(7)});
      bus_write(ADDR_TRIM0 + 5'd2, {1'b0, code_of(0)});
      bus_write(ADDR_TRIM0 + 5'd3, {1'b0, code_of(-20)});
      if (m != 1) set_eye(7.0, 15.0, 23.0, 31.0, 31.0, 25.0, 11.0, 3.0);
      else        set_eye(0.0, 9.0, 27.0, 41.0, 41.0, 33.0, 19.0, 5.0);
      if (m == 1) begin an_pe = EDGE; an_she = 0; an_po = CENTRE; an_sho = 0; end
      an_fill = L0;
      standin_start();
      run_training(TRAIN_MIN_BITS, TRAIN_LIMIT, dur);
      why = "";
      judge_training(nm, m == 1, 1'b0, 0, CTLE_RESET, why);
      report(nm, why, $sformatf(" cycles=%0d", dur));
    end

    // Both paths at the bit centres (a tie keeps even), each with its own eye: even's is best at
    // the least boost, odd's at more. Each code takes the better path's margin (30 30 24 from
    // even, 30 40 40 32 18 from odd), so the window 4 to 5 keeps 5, where even alone gives 1.
    // Odd kept: at the register code (3) even's eye is shut and its threshold 1 LSB low, so it
    // reads only ones, never arms and never matches. Margins 8 16 38 38 24 10 2 from even at
    // codes 0 to 2 and 4, odd's 30 at 3 and from 5: the window 2 to 4 keeps 3, whose margin is
    // odd's, where odd alone gives 4.
    for (int m = 0; m < 2; m++) begin
      nm = m ? "train_other_path_odd_kept" : "train_other_path_even_kept";
      do_reset(0, 32);
      an_po = CENTRE; an_sho = 0;
      if (m == 0) begin
        set_path_eye(0, 31.0, 31.0, 25.0, 11.0, 7.0, 5.0, 3.0, 3.0);
        set_path_eye(1, 7.0, 15.0, 23.0, 31.0, 41.0, 41.0, 33.0, 19.0);
      end else begin
        off[0] = -1.0; off[2] = -1.0;
        set_path_eye(0, 11.0, 19.0, 41.0, 0.0, 41.0, 9.0, 3.0, 3.0);
        set_path_eye(1, 7.0, 15.0, 23.0, 31.0, 31.0, 25.0, 11.0, 3.0);
      end
      an_fill = L0;
      standin_start();
      run_training(TRAIN_MIN_BITS, TRAIN_LIMIT, dur);
      why = "";
      if (code_expect(m) != (m ? 3 : 5) || code_kept_only(m) != (m ? 4 : 1))
        why = {why, " not the intended margins;"};
      judge_training(nm, m, 1'b0, 0, CTLE_RESET, why);
      report(nm, why, $sformatf(" cycles=%0d", dur));
    end

    // tied windows, even path
    // Margins 28 34 34 34 34 34 34 36 (the short channel's on the model at slow, phase 0): codes
    // 1 to 6 lie one step below the largest, so the window 1 to 7 keeps 4, where the largest
    // alone keeps 7. Reversed, the largest comes first: the window 0 to 6 keeps 3.
    // Margins 10 28 18 18 30 12 6 2: code 1, one step below the largest, opens the window 1 to 4,
    // which keeps 3, whose own margin is lower. Reversed: the window 3 to 6 keeps 5, margin 18.
    for (int m = 0; m < 4; m++) begin
      case (m)
        0: nm = "train_tie_window";
        1: nm = "train_tie_window_reversed";
        2: nm = "train_tie_dip";
        default: nm = "train_tie_dip_reversed";
      endcase
      do_reset(0, 32);
      case (m)
        0: set_eye(29.0, 35.0, 35.0, 35.0, 35.0, 35.0, 35.0, 37.0);
        1: set_eye(37.0, 35.0, 35.0, 35.0, 35.0, 35.0, 35.0, 29.0);
        2: set_eye(11.0, 29.0, 19.0, 19.0, 31.0, 13.0, 7.0, 3.0);
        default: set_eye(3.0, 7.0, 13.0, 31.0, 19.0, 19.0, 29.0, 11.0);
      endcase
      an_fill = L0;
      standin_start();
      run_training(TRAIN_MIN_BITS, TRAIN_LIMIT, dur);
      why = "";
      if (code_expect(1'b0) != (m == 0 ? 4 : m == 1 ? 3 : m == 2 ? 3 : 5))
        why = {why, " not the intended window;"};
      judge_training(nm, 1'b0, 1'b0, 0, CTLE_RESET, why);
      report(nm, why, $sformatf(" cycles=%0d", dur));
    end

    // The longest training on a burst of exactly the stated minimum, at the smallest runmax and at
    // the alignments that need the most. At every code the kept path passes at k = 0 and fails
    // every later test in its -k window (its samplers sit 78.5 LSB low in an eye of 80), and the
    // other path passes every test from k = 2 on. For odd kept, even sits on the crossings until
    // the pick.
    for (int m = 0; m < 2; m++) begin
      nm = m ? "train_min_burst_odd" : "train_min_burst_even";
      do_reset(0, RUNMAX_MIN);
      flat_eye(80.0);
      an_po = CENTRE; an_sho = 0;
      off[m] = -78.5; off[m + 2] = -78.5;
      if (m == 1) begin an_pe = EDGE; an_centre_at_pick = 1'b1; end
      an_lead = LEAD_LONGEST;
      an_fill = L0;
      standin_start();
      run_training(TRAIN_MIN_BITS, TRAIN_LIMIT, dur);
      an_lead = 64;
      why = "";
      if (npk > 0 && done_cyc - pk_cyc[0] != TRAIN_LONGEST)
        why = $sformatf("%s took %0d cycles after the pick, not the longest;", why,
                        done_cyc - pk_cyc[0]);
      judge_training(nm, m, 1'b0, 0, CTLE_RESET, why);
      report(nm, why, $sformatf(" cycles_after_pick=%0d", done_cyc - pk_cyc[0]));
    end

    // S3: a delimiter, then electrical idle with the samplers at threshold: training runs on
    // noise, no code passes at k = 0 on either path, train_fail, the CTLE register kept.
    do_reset(0, 32);
    bus_write(ADDR_CTLE, 8'd6);
    an_fill = L0;
    standin_start();
    run_training(0, TRAIN_LIMIT, dur);
    why = "";
    judge_training("train_no_code", 1'b0, 1'b1, 4, 6, why);
    bus_read(ADDR_MARGIN_PATH, e);
    for (int c = 0; c < 8; c++) begin
      bus_read(ADDR_MARGIN0 + 5'(c), v);
      if (v !== MARGIN_FAIL) why = $sformatf("%s margin %0d = %02h;", why, c, v);
    end
    if (e !== 8'h00) why = $sformatf("%s MARGIN_PATH %02h;", why, e);
    report("train_no_code", why, $sformatf(" cycles=%0d", dur));

    // No delimiter before the time-out (8 x 64 cycles): train_fail.
    do_reset(0, 32);
    bus_write(ADDR_CTLE, 8'd2);
    bus_write(ADDR_TIMEOUT, 8'd8);
    an_fill = L0;
    standin_start();
    run_training(-1, TRAIN_LIMIT, dur);
    why = "";
    judge_training("train_no_delimiter", 1'b0, 1'b1, 1, 2, why);
    if (dur < 512 || dur > 520) why = $sformatf("%s took %0d cycles;", why, dur);
    report("train_no_delimiter", why, $sformatf(" cycles=%0d", dur));

    // A burst that ends during training (S2): train_fail, the CTLE register kept, the margins of
    // the codes not reached left unmeasured. The first burst ends while the kept path is under
    // test, the second while the other path is (the kept path then watches for the end).
    for (int m = 0; m < 2; m++) begin
      nm = m ? "train_burst_ends_other" : "train_burst_ends";
      do_reset(0, 32);
      bus_write(ADDR_CTLE, 8'd1);
      an_fill = L0;
      standin_start();
      run_training(m ? ENDS_OTHER_BITS : 12000, TRAIN_LIMIT, dur);
      why = "";
      if (lost_other != m) refuse(nm, $sformatf("the burst's end seen with path %0d under test",
                                                lost_other));
      else begin
        judge_training(nm, 1'b0, 1'b1, 2, 1, why);
        bus_read(ADDR_MARGIN0 + 5'd7, v);
        if (v !== MARGIN_NONE) why = $sformatf("%s margin 7 = %02h;", why, v);
        report(nm, why, $sformatf(" cycles=%0d", dur));
      end
    end

    // Outputs never unknown after the first reset, over every case above.
    report("no_unknown_outputs", unknown_any == 0 ? "" : $sformatf("%0d cycles", unknown_any));

    $display("end cases = %0d failures = %0d", ncases, nfail);
    $finish(0);
  end

endmodule
