// logic_tb: self-checking Icarus bench of rx_logic's data path.
//
// Each case builds the bits on the line, samples them into the even and odd paths (each path
// either at the bit centres or on the crossings, where it takes the earlier or the later bit at
// random from a fixed seed), packs the samples into the deser word d through ocapick_pkg's capture
// map, drives them, and compares the words, the pick and the counts with a stream-level model of
// the rules written here (no cycles, no history): the first exact delimiter match of each path
// after the arming idle, the window of one word, the counts at the delimiter's transitions, the
// smallest |early - late| with a tie to even, and the payload that follows.
// Prints one line a case, `case <name> PASS|FAIL <detail>`, then `reset_unknown_outputs = N`
// and `end cases = N failures = N`.
`timescale 1ns/1ps

module logic_tb;
  import ocapick_pkg::*;

  localparam int MAXN = 2048;          // samples a case
  localparam int MAXW = 256;           // words a case
  localparam int FLUSH = 48;           // idle cycles after each case's stream

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] d = 'x;
  logic [7:0]  burst_len = 8'd8;
  logic [7:0]  runmax = 8'd32;
  wire  [15:0] word;
  wire         word_valid, ck125, locked, path_odd;
  wire  [1:0]  matched;
  wire  [3:0]  early, late;

  rx_logic dut (
    .clk, .rst_n, .d, .burst_len, .runmax,
    .word, .word_valid, .ck125, .locked, .path_odd, .matched, .early, .late
  );

  always #2 clk = !clk;                // ck250: 4 ns

  // ---------------------------------------------------------------- stimulus
  bit          tx [MAXN];              // bits on the line, one a UI
  int          ntx;
  bit          ev [MAXN];              // even path samples, time order
  bit          od [MAXN];              // odd path samples; od[k] lies half a UI after ev[k]
  logic [15:0] dv [MAXN/8 + 2];
  int          ncyc;

  int unsigned rng = 32'h1234_5678;    // fixed seed
  function automatic int unsigned rnd();
    rng ^= rng << 13; rng ^= rng >> 17; rng ^= rng << 5;
    return rng;
  endfunction

  task automatic tx_clear();        ntx = 0; endtask
  task automatic tx_bit(bit b);     tx[ntx] = b; ntx++; endtask
  task automatic tx_zeros(int n);   repeat (n) tx_bit(1'b0); endtask
  task automatic tx_word(logic [15:0] w); for (int i = 0; i < 16; i++) tx_bit(w[i]); endtask
  task automatic tx_delim();        tx_word(DELIM); endtask

  // PRBS7, r[n] = r[n-6] xor r[n-7], from all ones (as model/delimiter.py), after skip bits.
  task automatic tx_prbs(int n, int skip);
    bit [6:0] s;                        // s[0] = r[n-7], s[6] = r[n-1]
    bit       b;
    s = 7'h7F;
    for (int k = 0; k < skip + n; k++) begin
      b = s[1] ^ s[0];
      s = {b, s[6:1]};
      if (k >= skip) tx_bit(b);
    end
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

  // Pack the samples into d through the capture map (a source of 16..31 is the previous word).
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

  // ---------------------------------------------------------------- observation
  logic [15:0] got [MAXW];
  int          ngot;
  int          npk;
  bit          pk_odd [8];
  logic [3:0]  pk_early [8], pk_late [8];
  logic [1:0]  pk_m [8];
  int          cyc;
  int          unknown_any;            // unknown output bits seen after the first reset
  bit          reset_done = 1'b0;

  realtime     t_drive0, t_word0;        // d of cycle 0 driven; the first word sampled

  always @(posedge ck125)
    if (rst_n === 1'b1 && word_valid === 1'b1 && ngot < MAXW) begin
      if (ngot == 0) t_word0 = $realtime;
      got[ngot] = word;
      ngot++;
    end

  always @(posedge clk) begin
    cyc++;
    if (rst_n === 1'b1 && dut.u_pick.pick === 1'b1 && npk < 8) begin
      pk_odd[npk] = path_odd; pk_early[npk] = early; pk_late[npk] = late; pk_m[npk] = matched;
      npk++;
    end
    if (reset_done && (^{word, word_valid, ck125, locked, path_odd, matched, early, late}) === 1'bx)
    begin
      if (unknown_any == 0) $display("unknown output at %0t: %b", $time,
                                     {word, word_valid, ck125, locked, path_odd, matched, early, late});
      unknown_any++;
    end
  end

  function automatic int unknown_outputs();
    logic [29:0] o;                    // every output bit of rx_logic
    o = {word, word_valid, ck125, locked, path_odd, matched, early, late};
    unknown_outputs = 0;
    for (int i = 0; i < 30; i++) if (o[i] !== 1'b0 && o[i] !== 1'b1) unknown_outputs++;
  endfunction

  // ---------------------------------------------------------------- stream-level model
  logic [15:0] expw [MAXW];
  int          nexp;
  int          nburst;
  bit          ex_odd [8];
  int          ex_early [8];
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

  // One burst whose idle (arming) run starts at sample `start`: the expected pick, counts and words.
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

  task automatic do_reset();
    rst_n = 1'b0;
    d = 'x;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    d = '0;
    ngot = 0; npk = 0; nexp = 0; nburst = 0;
    reset_done = 1'b1;
  endtask

  task automatic drive();
    pack();
    for (int n = 0; n < ncyc; n++) begin
      @(negedge clk);
      if (n == 0) t_drive0 = $realtime;
      d = dv[n];
    end
    repeat (FLUSH) begin
      @(negedge clk);
      d = '0;
    end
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
    // The first burst's words against the sent payload bits (R2: from payload bit 0).
    if (npay > 0)
      for (int i = 0; i < npay; i++)
        if (i / 16 >= ngot || got[i/16][i%16] !== tx[pay0 + i]) begin
          why = $sformatf("%s payload bit %0d wrong or missing;", why, i);
          break;
        end
    ncases++;
    // Latency: from the ck250 edge that captures the d word holding the first word's last bit
    // (sample pay0 + 15 of the kept path) to the ck125 edge that samples that word.
    if (why == "") $display("case %s PASS picks=%0d path=%0d early=%0d late=%0d words=%0d lat_ns=%0.0f%s",
                            name, npk, npk ? pk_odd[0] : 0, npk ? pk_early[0] : 0,
                            npk ? pk_late[0] : 0, ngot,
                            t_word0 - (t_drive0 + 4.0 * ((pay0 + 15) / 8) + 2.0), extra);
    else begin
      nfail++;
      $display("case %s FAIL %s", name, why);
    end
  endtask

  // A construction check that failed is a failed case too: the case would prove nothing.
  task automatic refuse(string name, string why);
    ncases++; nfail++;
    $display("case %s FAIL construction: %s", name, why);
  endtask

  // ---------------------------------------------------------------- cases
  int n_d, pay0, unk;
  string nm;

  initial begin
    // Reset: every output known during reset (with d unknown) and after it.
    rst_n = 1'b0;
    d = 'x;
    repeat (2) @(negedge clk);
    unk = unknown_outputs();
    rst_n = 1'b1;
    d = '0;
    repeat (4) @(negedge clk);
    unk += unknown_outputs();
    ncases++;
    if (unk == 0) $display("case reset PASS every output known during and after reset");
    else begin nfail++; $display("case reset FAIL %0d output bits unknown", unk); end
    $display("reset_unknown_outputs = %0d", unk);
    reset_done = 1'b1;

    // R3: the delimiter's last bit at each of the 8 alignments, on each path; the other path on
    // the crossings (its samples random between the earlier and the later bit), so the kept
    // path's counts split. burst_len 8: 127 PRBS7 bits and one idle bit.
    for (int p = 0; p < 2; p++)
      for (int a = 0; a < NS; a++) begin
        do_reset();
        burst_len = 8'd8; runmax = 8'd32;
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

    // R4: both paths match the same bits (odd inside the same bit): counts (T,0) and (0,T) tie,
    // the tie goes to even.
    do_reset();
    tx_clear(); tx_zeros(45); tx_delim(); pay0 = ntx; tx_prbs(127, 5); tx_zeros(40);
    make_paths(CENTRE, 0, CENTRE, 0);
    model_burst(0, 8, 32);
    if (ex_m[0] != 2'b11 || ex_odd[0]) refuse("tie_same_bit", "not a tie of two matches");
    else begin drive(); judge("tie_same_bit", pay0, 127); end

    // Both match, odd one sample ahead (odd sample k inside bit k+1), odd's last bit in the
    // cycle before even's: a tie again, even kept.
    do_reset();
    tx_clear(); tx_zeros(49); tx_delim(); pay0 = ntx; tx_prbs(127, 9); tx_zeros(40);
    make_paths(CENTRE, 0, CENTRE, 1);
    model_burst(0, 8, 32);
    if (ex_m[0] != 2'b11 || ex_odd[0]) refuse("tie_odd_ahead", "not a tie of two matches");
    else begin drive(); judge("tie_odd_ahead", pay0, 127); end

    // Both match at offsets two and three samples apart, odd's last bit in the cycle after
    // even's, counts unequal: the path whose counts are nearer an even split is kept, odd in the
    // first, even in the second.
    for (int s = 2; s <= 3; s++) begin
      if (s == 2) nm = "counts_odd_kept";
      else        nm = "counts_even_kept";
      do_reset();
      tx_clear(); tx_zeros(47); tx_delim(); pay0 = ntx; tx_prbs(127, 0); tx_zeros(40);
      make_paths(CENTRE, 0, CENTRE, -s);
      model_burst(0, 8, 32);
      if (ex_m[0] != 2'b11 || ex_odd[0] != (s == 2)) refuse(nm, "counts do not decide as meant");
      else begin drive(); judge(nm, pay0, 127); end
    end

    // Idle noise after reset (samplers at threshold, TX in electrical idle) that holds a false
    // delimiter on both paths, then runmax + 16 zeros and a real burst: only the real one taken.
    do_reset();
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

    // R11: a payload with two zero words (32 zeros = runmax) and then the delimiter's own bits,
    // under burst_len 11: not cut, no new burst inside it. After it, 8 zeros and a delimiter: too
    // short a gap to re-arm (the zero words inside the burst don't count), so not taken either.
    do_reset();
    burst_len = 8'd11; runmax = 8'd32;
    tx_clear(); tx_zeros(43); tx_delim(); pay0 = ntx;
    tx_prbs(48, 3); tx_word(16'h0000); tx_word(16'h0000); tx_word(DELIM); tx_prbs(79, 60);
    tx_bit(1'b1); tx_zeros(8); tx_delim(); tx_prbs(64, 20); tx_zeros(40);
    make_paths(CENTRE, 0, EDGE, 1);
    model_burst(0, 11, 32);
    drive();
    judge("zero_words_burst_len", pay0, 176);

    // burst_len: three zero words (48 zeros, past runmax) and the delimiter inside the payload.
    do_reset();
    burst_len = 8'd12; runmax = 8'd32;
    tx_clear(); tx_zeros(43); tx_delim(); pay0 = ntx;
    tx_prbs(32, 7); tx_word(16'h0000); tx_word(16'h0000); tx_word(16'h0000); tx_word(DELIM);
    tx_prbs(80, 90); tx_zeros(40);
    make_paths(EDGE, 0, CENTRE, 0);
    model_burst(0, 12, 32);
    drive();
    judge("zero_run_48_burst_len", pay0, 192);

    // A long idle (600 zeros, past the zero-run counter's range) before the burst.
    do_reset();
    burst_len = 8'd8; runmax = 8'd255;
    tx_clear(); tx_zeros(600); tx_delim(); pay0 = ntx; tx_prbs(127, 40); tx_zeros(40);
    make_paths(EDGE, 0, CENTRE, 0);
    model_burst(0, 8, 255);
    drive();
    judge("long_idle_runmax255", pay0, 127);

    // R11: the shortest gap, runmax + 16 zeros from the last payload bit to the next delimiter,
    // with burst_len and with the end on runmax zeros, at runmax 32 and 16.
    // Beyond the interface: a gap of runmax alone, at runmax 32. Last, runmax 8 (gap 24).
    for (int mode = 0; mode < 8; mode++) begin
      int rm, bl, g0, gap;
      rm = (mode < 2 || mode == 4 || mode == 5) ? 32 : (mode < 4 ? 16 : 8);
      bl = (mode % 2 == 0) ? 8 : 0;
      gap = (mode == 4 || mode == 5) ? rm : rm + 16;
      if (bl != 0) nm = $sformatf("gap%0d_runmax%0d_burst_len", gap, rm);
      else         nm = $sformatf("gap%0d_runmax%0d_zero_run", gap, rm);
      do_reset();
      burst_len = 8'(bl); runmax = 8'(rm);
      tx_clear(); tx_zeros(rm + 9); tx_delim(); pay0 = ntx; tx_prbs(127, 11); tx_bit(1'b1);
      g0 = ntx; tx_zeros(gap); tx_delim(); tx_prbs(128, 77); tx_zeros(rm + 40);
      make_paths(CENTRE, 0, EDGE, 1);
      model_burst(0, bl, rm);
      model_burst(g0, bl, rm);
      drive();
      judge(nm, pay0, 128);
    end

    // Outputs never unknown after the first reset, over every case above.
    ncases++;
    if (unknown_any == 0) $display("case no_unknown_outputs PASS");
    else begin nfail++; $display("case no_unknown_outputs FAIL %0d cycles", unknown_any); end

    $display("end cases = %0d failures = %0d", ncases, nfail);
    $finish(0);
  end

endmodule
