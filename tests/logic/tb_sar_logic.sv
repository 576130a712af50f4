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
// reset, (e) unknown outputs; each is counted, and the closing lines are
// "checks = M" and "failures = N", with "reset_unknown = K" (outputs ever X
// or Z at a check) before them in Icarus.

module tb_sar_logic;

  localparam real TH = 125.0;  // half period of the 4 MHz clock, ns

  // rst_n is low from the start with no edge: until the first clock edge the
  // flops hold X (Icarus) or random values (Verilator, --x-initial unique),
  // and the outputs' gating by rst_n alone must give the hold state
  logic clk = 1'b0, rst_n = 1'b0, rng = 1'b0;
  logic cmp_p = 1'b1, cmp_n = 1'b0;
  wire tps, trk, trklo, cclk, eoc;
  wire [8:0] up, dn;
  wire [9:0] mid, d;

  sar_logic dut (
      .clk, .rst_n, .rng, .cmp_p, .cmp_n,
      .tps, .trk, .trklo, .cclk, .up, .dn, .mid, .d, .eoc
  );

  // the d_cosim wrapper on the same inputs: its vectors must pack the outputs
  wire [10:0] dout_dat;
  wire [31:0] dout_ctl;
  sar_cosim cosim (.din({clk, rst_n, rng, cmp_p, cmp_n}), .dout_dat, .dout_ctl);

  // ---------------- bookkeeping ----------------
  int passed = 0, failed = 0;
  localparam int NSEC = 6;
  string sec_name[NSEC] = '{"a-codes", "c-range", "d-reset", "d-first", "d-stop", "start"};
  int sec_pass[NSEC] = '{0, 0, 0, 0, 0, 0};
  int sec_fail[NSEC] = '{0, 0, 0, 0, 0, 0};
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

  function automatic logic [42:0] outputs();
    return {tps, trk, trklo, cclk, up, dn, mid, d, eoc};
  endfunction

`ifndef VERILATOR
  // outputs ever X or Z at a check, bit by bit (Icarus 13's $isunknown
  // misreads a concatenation of these nets)
  logic [42:0] ever_unknown = '0;
  function automatic int unknown_outputs();
    logic [42:0] o;
    int k;
    o = outputs();
    k = 0;
    for (int i = 0; i < 43; i++)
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
          eoc === 1'b0, {"(d) hold state ", when});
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
    check(dout_dat === {d, eoc} && dout_ctl === {~tps, trk, trklo, cclk, up, dn, ~mid},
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
  endtask

  always @(posedge clk) begin
    h = 1'b0;
    if (rst_n !== 1'b1) n = -1;
    else if (n < 0 || n == 15) begin
      first = (n < 0);
      n = 0;
      rng_conv = rng;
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
  always @(tps or trk or trklo or cclk or up or dn or mid or d or eoc)
    if (checking)
      check($realtime == last_clk || $realtime == last_rst,
            "(b) outputs change only at a clock edge or at reset");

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

  // one conversion: input and range set at f(15) + 30 ns of the previous one
  // (or of the reset release); with toggle, the RNG pin then changes at
  // random inside every half but the last; the code is judged at f(15)
  int codes_judged = 0, codes_wrong = 0;
  task automatic convert(input real v, input bit full, input bit toggle, input string what);
    int want;
    #28;
    vind = v;
    rng  = full;
    want = ideal_code(v, full);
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
          $sformatf("%s: code %0d, expected %0d (range %0d, vind %f)", what, d, want, full, v));
  endtask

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

  // a stalled bench fails: 4.5 us a conversion, about 550 of them
  initial begin
    #5ms;
    $display("FAIL bench timed out");
    $fatal(1, "timeout");
  end

endmodule
