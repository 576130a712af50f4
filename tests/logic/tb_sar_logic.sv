`timescale 1ns / 1ps
// Self-checking bench of sar_logic around a behavioural array and comparator.
// One source for two simulators: Verilator (--binary --timing, the simulator
// that d_cosim loads) and Icarus (iverilog -g2012). Verilator is 2-state: an
// X or Z cannot arise there, so the checks for unknown outputs and the figure
// reset_unknown exist in the Icarus run only (`ifndef VERILATOR).
//
// The array follows the charge equations of the architecture, side by side:
// at tps falling (the sampling instant) each group stores VINP / VINN if its
// segment tracks, else the bottom level its driver holds; the top plate then
// sits at VCM + sum_g Cg*(Vb_g - Vs_g)/(Ctot + Cp), with Cp the top plate's
// parasitic, a tracking group's bottom at the input and tps = 1 holding both
// tops at VCM. The comparator decides D = cmp_n = (TOPP < TOPN) 10 ns after
// cclk rises and, like the latch's SR stage, holds it through its reset.
//
// The checks are tagged (a) codes, (b) schedule, (c) range register, (d)
// reset, (e) unknown outputs, (t) self-test; each is counted, and the closing lines are
// "checks = M" and "failures = N", with "reset_unknown = K" (outputs ever X
// or Z at a check) before them in Icarus.

module tb_sar_logic;

  localparam real TH = 125.0;  // half period of the 4 MHz clock, ns

  // rst_n is low from the start with no edge: until the first clock edge the
  // flops hold X (Icarus) or random values (Verilator, --x-initial unique),
  // and the outputs' gating by rst_n alone must give the hold state
  logic clk = 1'b0, rst_n = 1'b0, rng = 1'b0;
  logic cmp_p = 1'b1, cmp_n = 1'b0, test = 1'b0;
  wire tps, trk, trklo, cclk, eoc, ten, trst;
  wire [8:0] up, dn;
  wire [9:0] mid, d;

  sar_logic dut (
      .clk, .rst_n, .rng, .cmp_p, .cmp_n,
      .tps, .trk, .trklo, .cclk, .up, .dn, .mid, .d, .eoc, .test, .ten, .trst
  );

  // the d_cosim wrapper on the same inputs: its vectors must pack the outputs
  wire [12:0] dout_dat;
  wire [31:0] dout_ctl;
  sar_cosim cosim (.din({clk, rst_n, rng, cmp_p, cmp_n, test}), .dout_dat, .dout_ctl);

  // ---------------- bookkeeping ----------------
  int passed = 0, failed = 0;
  localparam int NSEC = 11;
  string sec_name[NSEC] = '{"a-codes", "c-range", "d-reset", "d-first", "d-stop", "start",
                            "t-start", "t-rng", "t-edge", "t-stop", "t-reset"};
  int sec_pass[NSEC] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
  int sec_fail[NSEC] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
  int sec = 5;  // section index: the checks run under this section

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
      sec_pass[sec]++;
    end else begin
      failed++;
      sec_fail[sec]++;
      if (failed <= 40) $display("FAIL t=%0.3f ns [%s] %s", $realtime, sec_name[sec], what);
    end
  endtask

  // xorshift32: the same sequence in both simulators
  int unsigned rs = 32'd20240611;
  function automatic int unsigned rnd();
    rs ^= rs << 13;
    rs ^= rs >> 17;
    rs ^= rs << 5;
    return rs;
  endfunction
  function automatic real urand();  // [0, 1)
    return real'(rnd() >> 8) / 16777216.0;
  endfunction

  // ---------------- clock that can stop; edge times ----------------
  // last_clk and last_rst are set before the edge itself, so a monitor that
  // an edge wakes always sees its time.
  bit clk_run = 1'b1;
  realtime last_clk = -1.0, last_rst = 0.0;  // reset from time 0
  always #(TH) if (clk_run) begin
    last_clk = $realtime;
    clk = ~clk;
  end

  task automatic set_rst(input logic v);
    last_rst = $realtime;
    rst_n = v;
  endtask

  // ---------------- behavioural array and comparator ----------------
  localparam real VREF = 0.5, VREFN = 0.0, VMID = 0.25, VCM = 0.6;
  localparam real CTOT = 512.0;  // units a side
  localparam real CP = 51.2;     // top-plate parasitic, the 10 % budget
  real vind = 0.0;               // differential input, V
  real vsp[10], vsn[10];         // levels stored at the sampling instant
  bit  vs_float[10];             // group stored with no driver and no segment

  // weight in units of group i (mid index): i = 9..1 -> C8..C0, 0 -> CD
  function automatic real wt(input int i);
    return (i == 0) ? 1.0 : real'(1 << (i - 1));
  endfunction

  function automatic bit tracks(input int i);
    return (i == 9) ? (trk === 1'b1) : (trklo === 1'b1);
  endfunction

  // drivers of group i that are on
  function automatic int drivers_on(input int i);
    int on;
    on = (mid[i] === 1'b1) ? 1 : 0;
    if (i > 0) on += ((up[i-1] === 1'b1) ? 1 : 0) + ((dn[i-1] === 1'b1) ? 1 : 0);
    return on;
  endfunction

  // bottom level of group i on one side (the N side's drivers are wired the
  // other way round: up takes it to VREFN)
  function automatic real vbot(input int i, input bit nside);
    if (drivers_on(i) == 0 && tracks(i)) return nside ? VCM - vind / 2.0 : VCM + vind / 2.0;
    if (i > 0 && up[i-1] === 1'b1) return nside ? VREFN : VREF;
    if (i > 0 && dn[i-1] === 1'b1) return nside ? VREF : VREFN;
    return VMID;
  endfunction

  // 1 unless the group is driven by exactly one switch or tracks with none
  function automatic bit floats(input int i);
    int on;
    on = drivers_on(i);
    return !((on == 1 && !tracks(i)) || (on == 0 && tracks(i)));
  endfunction

  always @(negedge tps) if (rst_n === 1'b1) begin
    for (int i = 0; i < 10; i++) begin
      vsp[i] = vbot(i, 1'b0);
      vsn[i] = vbot(i, 1'b1);
      vs_float[i] = floats(i);
    end
  end

  always @(posedge cclk) begin
    real topp, topn;
    bit any_fl;
    topp = VCM;
    topn = VCM;
    any_fl = 1'b0;
    for (int i = 0; i < 10; i++) begin
      topp += wt(i) * (vbot(i, 1'b0) - vsp[i]) / (CTOT + CP);
      topn += wt(i) * (vbot(i, 1'b1) - vsn[i]) / (CTOT + CP);
      any_fl |= floats(i) | vs_float[i];
    end
    if (tps === 1'b1) begin
      topp = VCM;
      topn = VCM;
    end
    check(!any_fl, "(b) every group driven and stored at a decision");
    #10;  // the latch resolves inside the cclk-high half
    cmp_n = (topp < topn);
    cmp_p = !cmp_n;
  end

  // ---------------- expected schedule ----------------
  int  n = -1;          // cycle of the conversion, -1 in reset / before r(0)
  bit  h = 1'b0;        // 0: first (high) half, 1: second half
  bit  rng_conv = 1'b0; // range registered at this conversion's r(0)
  int  exp_code = 0;    // ideal code of this conversion
  int  last_code = 0;   // d expected between conversions
  bit  eoc_pending = 1'b0;
  int  conv_count = 0;  // conversions completed since the start
  bit  checking = 1'b0; // set once the first reset has been applied
  bit  first = 1'b1;    // the first conversion after reset: tps low from r(0) to f(0)
  // self-test, taken at r(0): ten from the first r(0) with test = 1 until the
  // first r(0) with test = 0; trst in the test's first TRST_CONV conversions;
  // the range registered at the test's first r(0) holds for its whole length
  localparam int TRST_CONV = 3;
  bit  m_ten = 1'b0, m_trst = 1'b0;
  int  m_tconv = 0;         // conversions since the test's first r(0)
  realtime m_r0 = -1.0;     // time of the latest r(0)
  realtime m_tstart = -1.0; // r(0) that started the latest test

  // the ideal quantizer: clamp(floor(VIND/LSB) + 512), LSB = 1 V/1024 in the
  // low range, 2 V/1024 in the full range
  function automatic int ideal_code(input real v, input bit full);
    real lsb;
    int c;
    lsb = (full ? 2.0 : 1.0) / 1024.0;
    c = int'($floor(v / lsb)) + 512;
    if (c < 0) c = 0;
    if (c > 1023) c = 1023;
    return c;
  endfunction

  function automatic logic [44:0] outputs();
    return {tps, trk, trklo, cclk, up, dn, mid, d, eoc, ten, trst};
  endfunction

`ifndef VERILATOR
  // outputs ever X or Z at a check, bit by bit (Icarus 13's $isunknown
  // misreads a concatenation of these nets)
  logic [44:0] ever_unknown = '0;
  function automatic int unknown_outputs();
    logic [44:0] o;
    int k;
    o = outputs();
    k = 0;
    for (int i = 0; i < 45; i++)
      if (o[i] !== 1'b0 && o[i] !== 1'b1) begin
        k++;
        ever_unknown[i] = 1'b1;
      end
    return k;
  endfunction
`endif

  task automatic check_hold(input string when);
    check(tps === 1'b1 && trk === 1'b0 && trklo === 1'b0 && cclk === 1'b0 &&
          up === 9'd0 && dn === 9'd0 && mid === 10'h3ff && d === 10'd0 &&
          eoc === 1'b0 && ten === 1'b0 && trst === 1'b0, {"(d) hold state ", when});
  endtask

  // the properties that hold in every state
  task automatic check_always();
    bit ok;
`ifndef VERILATOR
    check(unknown_outputs() == 0, "(e) no output X or Z");
`endif
    ok = 1'b1;
    for (int i = 0; i < 10; i++)
      if (drivers_on(i) > 1 || (tracks(i) && drivers_on(i) != 0)) ok = 1'b0;
    check(ok, $sformatf("(b) per group at most one of up/dn/mid, none while it tracks: up %b dn %b mid %b trk %b trklo %b",
                        up, dn, mid, trk, trklo));
    check(dout_dat === {d, eoc, ten, trst} && dout_ctl === {~tps, trk, trklo, cclk, up, dn, ~mid},
          "(b) sar_cosim packs the outputs as documented");
  endtask

  task automatic check_schedule();
    bit e_tps, e_trk, e_trklo, e_cclk, e_eoc;
    bit [8:0] e_up, e_dn;
    bit [9:0] e_mid, e_d;
    check_always();
    if (n < 0) begin
      check_hold($sformatf("in reset / before r(0), half %0d", h));
      return;
    end
    e_tps   = (n <= 3) && !(n == 0 && !h && first);
    e_trk   = (n == 0 && h) || (n >= 1 && n <= 3) || (n == 4 && !h);
    e_trklo = e_trk && !rng_conv;
    e_cclk  = (n >= 6) && !h;
    e_up = '0;
    e_dn = '0;
    if (n <= 4) begin
      e_mid = {1'b0, {9{rng_conv}}};
    end else begin
      e_mid = '1;
      for (int g = 0; g <= 8; g++) begin
        // cap Cg moves at f(14-g) with decision D(g+1)
        if (n > 14 - g || (n == 14 - g && h)) begin
          e_mid[g+1] = 1'b0;
          e_up[g] = exp_code[g+1];
          e_dn[g] = !exp_code[g+1];
        end
      end
    end
    e_eoc = (n == 15 && h) || (n == 0 && !h && eoc_pending);
    e_d   = (n == 15 && h) ? exp_code[9:0] : last_code[9:0];
    check(tps === e_tps, $sformatf("(b) tps in cycle %0d half %0d", n, h));
    check(trk === e_trk, $sformatf("(b) trk in cycle %0d half %0d", n, h));
    check(trklo === e_trklo, $sformatf("(b) trklo in cycle %0d half %0d (range %0d)", n, h, rng_conv));
    check(cclk === e_cclk, $sformatf("(b) cclk in cycle %0d half %0d", n, h));
    check(mid === e_mid, $sformatf("(b) mid %b, expected %b in cycle %0d half %0d", mid, e_mid, n, h));
    check(up === e_up && dn === e_dn,
          $sformatf("(b) up %b dn %b, expected %b %b in cycle %0d half %0d", up, dn, e_up, e_dn, n, h));
    check(eoc === e_eoc, $sformatf("(b) eoc in cycle %0d half %0d", n, h));
    check(d === e_d, $sformatf("(b) d %0d, expected %0d in cycle %0d half %0d", d, e_d, n, h));
    check(ten === m_ten, $sformatf("(t) ten %b, expected %b in cycle %0d half %0d", ten, m_ten, n, h));
    check(trst === m_trst, $sformatf("(t) trst %b, expected %b in cycle %0d half %0d (test conversion %0d)",
                                     trst, m_trst, n, h, m_tconv));
  endtask

  always @(posedge clk) begin
    h = 1'b0;
    if (rst_n !== 1'b1) begin
      n = -1;
      m_ten = 1'b0;
      m_trst = 1'b0;
    end else if (n < 0 || n == 15) begin
      first = (n < 0);
      n = 0;
      m_r0 = $realtime;
      if (test !== 1'b1) begin
        m_ten = 1'b0;
        m_trst = 1'b0;
        rng_conv = rng;
      end else if (!m_ten) begin
        m_ten = 1'b1;
        m_trst = 1'b1;
        m_tconv = 0;
        m_tstart = $realtime;
        rng_conv = rng;
      end else begin
        m_tconv++;
        m_trst = (m_tconv < TRST_CONV);
      end
    end else n = n + 1;
    if (n == 4) exp_code = ideal_code(vind, rng_conv);
    #1;
    if (checking) check_schedule();
  end

  always @(negedge clk) begin
    h = 1'b1;
    #1;
    if (checking) begin
      check_schedule();
      if (n == 15) begin
        last_code = exp_code;
        eoc_pending = 1'b1;
        conv_count++;
      end else if (n == 0) eoc_pending = 1'b0;
    end
  end

  // reset: asynchronous, may come with the clock stopped
  always @(negedge rst_n) begin
    n = -1;
    m_ten = 1'b0;
    m_trst = 1'b0;
    last_code = 0;
    eoc_pending = 1'b0;
    #0.01;
    if (checking) begin
      check_always();
      check_hold("10 ps after rst_n fell");
    end
  end

  // outputs change only at a clock edge or at a reset edge: with the state
  // checked after every edge, a cap cannot move while cclk is high, nor cclk
  // be high while clk is low
  always @(tps or trk or trklo or cclk or up or dn or mid or d or eoc or ten or trst)
    if (checking)
      check($realtime == last_clk || $realtime == last_rst,
            "(b) outputs change only at a clock edge or at reset");

  // the self-test's outputs change only at a rising edge (r(0) by the schedule's
  // checks) or at reset, so a track (f(0) to f(4)) never sees a test switch move
  realtime t_ten_up = -1.0, t_ten_dn = -1.0, t_trst_up = -1.0, t_trst_dn = -1.0;
  int ten_rises = 0;
  always @(ten or trst)
    if (checking)
      check(($realtime == last_clk && clk === 1'b1) || $realtime == last_rst,
            "(t) ten and trst change only at a rising edge of clk or at reset");
  always @(posedge ten) begin
    t_ten_up = $realtime;
    ten_rises++;
  end
  always @(negedge ten) t_ten_dn = $realtime;
  always @(posedge trst) t_trst_up = $realtime;
  always @(negedge trst) t_trst_dn = $realtime;

  // ---------------- stimulus ----------------
  // a delay drawn at run time (always > 0 here)
  task automatic wait_ns(input real t);
    /* verilator lint_off ZERODLY */
    #(t);
    /* verilator lint_on ZERODLY */
  endtask

  // wait until just after the edge that starts half hh of cycle cyc
  task automatic wait_at(input int cyc, input bit hh);
    do begin
      @(clk);
      #2;
    end while (!(n == cyc && h == hh));
  endtask

  // one conversion: input, RNG pin and test pin set at f(15) + 30 ns of the
  // previous one (or of the reset release); with toggle, the RNG pin then
  // changes at random inside every half but the last; the code is judged at
  // f(15) in the range full_exp (the pin's, or the one a test latched)
  int codes_judged = 0, codes_wrong = 0;
  task automatic convert_t(input real v, input bit pin, input bit full_exp, input bit tst,
                           input bit toggle, input string what);
    int want;
    #28;
    vind = v;
    rng  = pin;
    test = tst;
    want = ideal_code(v, full_exp);
    if (toggle) begin
      do begin
        @(clk);
        #2;
        if (!(n == 15 && h)) begin
          wait_ns(5.0 + 110.0 * urand());
          rng = (rnd() % 2) == 1;
        end
      end while (!(n == 15 && h));
    end else wait_at(15, 1'b1);
    codes_judged++;
    if (!(d === want[9:0] && eoc === 1'b1)) codes_wrong++;
    check(d === want[9:0] && eoc === 1'b1,
          $sformatf("%s: code %0d, expected %0d (range %0d, vind %f)", what, d, want, full_exp, v));
  endtask

  task automatic convert(input real v, input bit full, input bit toggle, input string what);
    convert_t(v, full, full, test, toggle, what);
  endtask

  // the code judged at f(15) of a conversion whose pins the caller drives
  task automatic judge(input real v, input bit full, input string what);
    int want;
    wait_at(15, 1'b1);
    want = ideal_code(v, full);
    codes_judged++;
    if (!(d === want[9:0] && eoc === 1'b1)) codes_wrong++;
    check(d === want[9:0] && eoc === 1'b1,
          $sformatf("%s: code %0d, expected %0d (range %0d, vind %f)", what, d, want, full, v));
  endtask

  // the self-test's ramp as the converter sees it: sample k of a slow ramp
  // from code c0, three samples a code at 1/6, 1/2 and 5/6 of the code
  function automatic real ramp(input int c0, input int k, input bit full);
    return (c0 - 512 + k / 3 + (1.0 + 2.0 * (k % 3)) / 6.0) * (full ? 2.0 : 1.0) / 1024.0;
  endfunction

  function automatic real centre(input int c, input bit full);
    return (c - 511.5) * (full ? 2.0 : 1.0) / 1024.0;
  endfunction

  // a random input in the range and 8 LSB beyond it, 0.02..0.98 LSB from
  // the nearest transition
  function automatic real random_input(input bit full);
    int c;
    c = int'(rnd() % 1040) - 8;
    return (c - 512 + 0.02 + 0.96 * urand()) * (full ? 2.0 : 1.0) / 1024.0;
  endfunction

  // release reset 20 ns after the first falling edge that leaves it held
  // low for at least the given number of clock cycles
  task automatic release_after(input int cycles);
    realtime t0;
    t0 = last_rst;
    do @(negedge clk); while ($realtime + 20.0 - t0 < cycles * 2.0 * TH);
    #20 set_rst(1'b1);
  endtask

  int codes[12] = '{0, 1, 255, 256, 511, 512, 767, 768, 1022, 1023, 100, 900};
  localparam int NRANDOM = 200;  // random conversions a range

  initial begin
    bit full;
    real v;
    realtime t0;
    int nr;
    // reset from the start: hold state with no clock or reset edge yet
    #2;
    checking = 1'b1;
    sec = 5;
    check_always();
    check_hold("at time 0, no clock edge yet");
    release_after(3);

    // (a) codes in both ranges against the ideal quantizer: both ends, each
    // side of the major transitions, over-range; then random inputs with the
    // RNG pin toggled at random inside the conversion
    sec = 0;
    for (int fr = 0; fr <= 1; fr++) begin
      full = fr[0];
      foreach (codes[k]) convert(centre(codes[k], full), full, 1'b0, $sformatf("code %0d", codes[k]));
      convert(full ? 1.2 : 0.6, full, 1'b0, "over-range +");
      convert(full ? -1.2 : -0.6, full, 1'b0, "over-range -");
    end
    for (int k = 0; k < 2 * NRANDOM; k++) begin
      full = (rnd() % 2) == 1;
      v = random_input(full);
      convert(v, full, 1'b1, $sformatf("random input %0d", k));
    end

    // (c) RNG toggled in track and mid-conversion
    sec = 1;
    // conversion registered low; pin goes high in track (cycle 1)
    #28 vind = centre(300, 0); rng = 1'b0;
    wait_at(1, 0); #30 rng = 1'b1;
    wait_at(2, 0); #30 rng = 1'b0;
    wait_at(3, 0); #30 rng = 1'b1;
    wait_at(15, 1);
    check(d === 10'd300, $sformatf("low range kept when RNG rose in track: %0d", d));
    // next conversion registers full (pin high at r(0)); pin falls mid-conversion
    #28 vind = centre(700, 1);
    wait_at(8, 0); #30 rng = 1'b0;
    wait_at(10, 0); #30 rng = 1'b1;
    wait_at(12, 0); #30 rng = 1'b0;
    wait_at(15, 1);
    check(d === 10'd700, $sformatf("full range kept when RNG fell mid-conversion: %0d", d));
    // next registers low (pin low at r(0)); pin rises in its cycle 0 second half
    #28 vind = centre(767, 0);
    wait_at(0, 1); #30 rng = 1'b1;
    wait_at(15, 1);
    check(d === 10'd767, $sformatf("low range kept when RNG rose after r(0): %0d", d));
    // and the one after registers full; pin falls in track
    #28 vind = centre(256, 1);
    wait_at(2, 1); #30 rng = 1'b0;
    wait_at(15, 1);
    check(d === 10'd256, $sformatf("full range kept when RNG fell in track: %0d", d));

    // (d) reset in every state: cycle 0..15, both halves, at a random point
    // of the half; then the next conversion
    for (int cyc = 0; cyc < 16; cyc++)
      for (int hh = 0; hh <= 1; hh++) begin
        sec = 2;
        full = (rnd() % 2) == 1;
        #28 vind = random_input(full); rng = full;
        wait_at(cyc, hh[0]);
        wait_ns(3.0 + 115.0 * urand());
        set_rst(1'b0);     // the hold state is checked 10 ps later
        release_after(2 + int'(rnd() % 2));
        sec = 3;
        full = (rnd() % 2) == 1;
        convert(random_input(full), full, 1'b1,
                $sformatf("first conversion after reset in cycle %0d half %0d", cyc, hh));
      end

    // reset with the clock stopped high in cycle 9 (cclk high)
    sec = 4;
    #28 vind = centre(600, 0); rng = 1'b0;
    wait_at(9, 0);
    #38 clk_run = 1'b0;  // clock stops high, cclk high
    #17.3 set_rst(1'b0);
    #1 check_hold("clock stopped high, 1 ns after reset");
    #1000 check_hold("clock stopped high, 1 us later");
    #53.1 clk_run = 1'b1;
    release_after(2);
    convert(centre(513, 0), 1'b0, 1'b0, "first conversion after reset (clock stopped high)");

    // reset with the clock stopped low in cycle 12, full range
    #28 vind = centre(50, 1); rng = 1'b1;
    wait_at(12, 1);
    #38 clk_run = 1'b0;  // clock stops low
    #11.7 set_rst(1'b0);
    #1 check_hold("clock stopped low, 1 ns after reset");
    #2000 check_hold("clock stopped low, 2 us later");
    #7 clk_run = 1'b1;
    release_after(2);
    convert(centre(50, 1), 1'b1, 1'b0, "first conversion after reset (clock stopped low)");
    convert(centre(1000, 1), 1'b1, 1'b0, "second conversion after reset");

    // ---------------- (t) self-test ----------------
    // test rises at f(15) + 30 ns with RNG low: the next r(0) starts the test,
    // latches the low range and raises ten and trst; trst falls at r(0) of the
    // test's fourth conversion; the converter converts the ramp throughout
    sec = 6;
    nr = ten_rises;
    for (int k = 0; k < 6; k++) begin
      convert_t(ramp(100, k, 1'b0), 1'b0, 1'b0, 1'b1, 1'b0, $sformatf("test conversion %0d", k));
      if (k == 0) t0 = m_r0;
      check(ten === 1'b1 && trst === (k < TRST_CONV),
            $sformatf("(t) test conversion %0d: ten %b trst %b at f(15)", k, ten, trst));
    end
    check(ten_rises == nr + 1 && t_ten_up == t0 && t_trst_up == t0,
          "(t) ten and trst rose once, at the test's first r(0)");
    check(t_trst_dn == t0 + TRST_CONV * 32 * TH,
          $sformatf("(t) trst fell %0.1f ns after the test's first r(0), expected %0.1f",
                    t_trst_dn - t0, TRST_CONV * 32 * TH));

    // the RNG pin high at every other r(0) and toggled at random inside each
    // conversion: the test keeps the low range it latched
    sec = 7;
    for (int k = 6; k < 30; k++)
      convert_t(ramp(100, k, 1'b0), k[0], 1'b0, 1'b1, 1'b1, $sformatf("test conversion %0d, RNG toggled", k));
    check(ten_rises == nr + 1, "(t) one test start for the whole run");

    // test falls at f(15) + 30 ns with RNG high: at the next r(0) ten falls
    // and the conversion is normal, in the full range the pin now gives
    sec = 9;
    convert_t(centre(700, 1'b1), 1'b1, 1'b1, 1'b0, 1'b0, "first normal conversion after the test (full range)");
    check(t_ten_dn == m_r0, "(t) ten fell at r(0) of the first normal conversion");
    convert(centre(200, 1'b0), 1'b0, 1'b0, "second normal conversion after the test (low range)");

    // a test latched in the full range and stopped while the ramps are still in reset
    sec = 6;
    convert_t(ramp(600, 0, 1'b1), 1'b1, 1'b1, 1'b1, 1'b0, "test latched full, conversion 0");
    t0 = m_r0;
    sec = 7;
    convert_t(ramp(600, 1, 1'b1), 1'b0, 1'b1, 1'b1, 1'b1, "test latched full, conversion 1, RNG toggled");
    sec = 9;
    convert_t(centre(321, 1'b0), 1'b0, 1'b0, 1'b0, 1'b0, "first normal conversion after a test stopped in its reset");
    check(t_ten_dn == m_r0 && t_trst_dn == m_r0, "(t) ten and trst fell together at r(0)");

    // test rises in cycle 7 of a normal conversion with RNG high: the conversion
    // ends normal; the test starts at the next r(0) with the range the pin has there
    sec = 8;
    nr = ten_rises;
    #28 vind = centre(400, 1'b0); rng = 1'b0; test = 1'b0;
    wait_at(7, 1'b0);
    #30 test = 1'b1; rng = 1'b1;
    judge(centre(400, 1'b0), 1'b0, "normal conversion with test rising in cycle 7");
    check(ten === 1'b0 && ten_rises == nr, "(t) ten low to the end of the conversion in which test rose");
    convert_t(ramp(300, 0, 1'b0), 1'b0, 1'b0, 1'b1, 1'b0, "test conversion 0, started after test rose mid-conversion");
    check(ten_rises == nr + 1 && t_ten_up == m_r0, "(t) the test started at the next r(0)");
    for (int k = 1; k < 5; k++)
      convert_t(ramp(300, k, 1'b0), 1'b1, 1'b0, 1'b1, 1'b1, $sformatf("test conversion %0d, RNG toggled", k));
    // test falls in cycle 9: the conversion finishes as a test conversion
    #28 vind = ramp(300, 5, 1'b0); rng = 1'b1;
    wait_at(9, 1'b1);
    #30 test = 1'b0;
    judge(ramp(300, 5, 1'b0), 1'b0, "test conversion with test falling in cycle 9");
    check(ten === 1'b1, "(t) ten high to the end of the conversion in which test fell");
    convert_t(centre(800, 1'b1), 1'b1, 1'b1, 1'b0, 1'b0, "first normal conversion after test fell mid-conversion");
    check(t_ten_dn == m_r0, "(t) ten fell at the next r(0)");
    // a pulse of test between two r(0), from the track (cycle 2) to cycle 13: no test
    nr = ten_rises;
    #28 vind = centre(10, 1'b1); rng = 1'b1;
    wait_at(2, 1'b1);
    #30 test = 1'b1;
    wait_at(13, 1'b0);
    #30 test = 1'b0;
    judge(centre(10, 1'b1), 1'b1, "normal conversion with a pulse of test from cycle 2 to 13");
    convert(centre(1015, 1'b1), 1'b1, 1'b0, "the next normal conversion");
    check(ten_rises == nr, "(t) a pulse of test between two r(0) starts no test");
    // a dip of test between two r(0) in a test conversion, while the ramps are in
    // reset and while they run: the test neither stops nor starts again
    convert_t(ramp(50, 0, 1'b0), 1'b0, 1'b0, 1'b1, 1'b0, "test conversion 0 (test dips later)");
    t0 = m_r0;
    for (int k = 1; k < 6; k++) begin
      #28 vind = ramp(50, k, 1'b0); rng = 1'b1;
      if (k == 1 || k == 4) begin
        wait_at(4, 1'b0);
        #30 test = 1'b0;
        wait_at(11, 1'b1);
        #30 test = 1'b1;
      end
      judge(ramp(50, k, 1'b0), 1'b0, $sformatf("test conversion %0d, test low from cycle 4 to 11: %0d", k, k == 1 || k == 4));
    end
    check(ten_rises == nr + 1, "(t) a dip of test between two r(0) neither stops nor restarts the test");
    check(t_trst_dn == t0 + TRST_CONV * 32 * TH, "(t) trst released on time across a dip of test");

    // reset in every cycle of a test conversion, at random in the half, with the
    // ramps in reset (conversion 1 of the test: odd cycles) or running
    // (conversion 4, or 6 for cycle 0: even cycles), test held high: hold state with ten and trst
    // low at once; at release the test starts anew, latching the pin's range
    sec = 10;
    for (int cyc = 0; cyc < 16; cyc++) begin
      bit hh;
      hh = (rnd() % 2) == 1;
      #28 vind = random_input(rng_conv); rng = (rnd() % 2) == 1;
      wait_at(cyc, hh);
      check(ten === 1'b1 && trst === (m_tconv < TRST_CONV),
            $sformatf("(t) test conversion %0d running before reset in cycle %0d", m_tconv, cyc));
      wait_ns(3.0 + 115.0 * urand());
      set_rst(1'b0);     // the hold state, ten and trst low, checked 10 ps later
      release_after(2 + int'(rnd() % 2));
      full = (rnd() % 2) == 1;
      nr = ten_rises;
      convert_t(ramp(rnd() % 1000, 0, full), full, full, 1'b1, 1'b1,
                $sformatf("test restarted after reset in cycle %0d half %0d", cyc, hh));
      t0 = m_r0;
      check(ten_rises == nr + 1 && t_ten_up == t0 && t_trst_up == t0,
            "(t) the test restarts at the first r(0) after reset");
      // the next reset falls in conversion 1 (odd cycles) or 4 (even cycles)
      for (int k = 1; k < ((cyc % 2 == 0) ? 2 : 4); k++)
        convert_t(ramp(500, k, full), !full, full, 1'b1, 1'b1,
                  $sformatf("test conversion %0d after the restart, RNG toggled", k));
      if (cyc % 2 == 1)
        check(t_trst_dn == t0 + TRST_CONV * 32 * TH, "(t) trst released on time after the restart");
    end
    // reset with the clock stopped high in cycle 5 of a test conversion
    #28 vind = centre(900, rng_conv); rng = !rng_conv;
    wait_at(5, 1'b0);
    #38 clk_run = 1'b0;
    #17.3 set_rst(1'b0);
    #1000 check_hold("test, clock stopped high, 1 us later");
    #53.1 clk_run = 1'b1;
    release_after(2);
    nr = ten_rises;
    convert_t(centre(900, 1'b0), 1'b0, 1'b0, 1'b1, 1'b0, "test restarted after reset with the clock stopped");
    check(ten_rises == nr + 1 && t_ten_up == m_r0, "(t) the test restarts after a reset with the clock stopped");
    // test falls while reset is low: after release, normal operation
    #28 vind = centre(123, 1'b0); rng = 1'b0;
    wait_at(8, 1'b1);
    #20 set_rst(1'b0);
    #100 test = 1'b0;
    release_after(2);
    nr = ten_rises;
    convert(centre(456, 1'b1), 1'b1, 1'b0, "first conversion after a reset in which test fell");
    convert(centre(789, 1'b0), 1'b0, 1'b0, "second conversion after a reset in which test fell");
    check(ten_rises == nr && ten === 1'b0, "(t) no test after a reset in which test fell");

    #300;
    for (int i = 0; i < NSEC; i++)
      $display("section %-8s %0d passed, %0d failed", sec_name[i], sec_pass[i], sec_fail[i]);
    $display("conversions: %0d, codes judged against the ideal quantizer: %0d, wrong: %0d",
             conv_count, codes_judged, codes_wrong);
`ifndef VERILATOR
    $display("reset_unknown = %0d", $countones(ever_unknown));
`endif
    $display("checks = %0d", passed + failed);
    $display("failures = %0d", failed);
    if (failed != 0) $fatal(1, "sar_logic bench failed");
    $finish;
  end

  // a stalled bench fails: 4.3 us a conversion, about 570 of them
  initial begin
    #5ms;
    $display("FAIL bench timed out");
    $fatal(1, "timeout");
  end

endmodule
