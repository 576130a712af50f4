`timescale 1ns / 1ps
// Self-checking Icarus bench of sar_logic (iverilog -g2012).
//
// A behavioural array and comparator close the loop: at the sampling instant
// (tps falling) each group stores VIND if its segment tracks (trk for C8,
// trklo for C7..C0 and CD), else the differential level its driver holds;
// at each rising edge of cclk the comparator computes
//   TOPP - TOPN = sum_g Cg/Ctot * (Vb_g - Vs_g)
// from the bottom-plate levels implied by up/dn/mid (up: +VREF, dn: -VREF,
// mid: 0, differential) and returns D = cmp_n = (TOPP < TOPN).
//
// Checks:
//  (a) codes of a list of inputs in both ranges: both ends, 255/256,
//      511/512, 767/768, over-range, fixed-seed random codes;
//  (b) every output against the section 3 schedule after every clock edge
//      (each cap leaves VMID on the falling edge that latches its decision),
//      no output change between clock edges, no cap change while cclk is
//      high, cclk never high while clk is low;
//  (c) RNG toggled in track and mid-conversion: each conversion uses the
//      range registered at its r(0);
//  (d) reset asserted with the clock stopped (high, cclk high; and low):
//      hold state at once; clock restarted, reset held 2 cycles, the first
//      conversion right;
//  (e) no output X or Z from the first reset on.
// Closing line: "N passed, M failed"; exit status 1 on any failure.

module tb_sar_logic;

  localparam real TH = 125.0;  // half period of the 4 MHz clock, ns

  logic clk = 1'b0, rst_n, rng = 1'b0;  // rst_n: X until the first reset
  logic cmp_p = 1'b1, cmp_n = 1'b0;
  wire tps, trk, trklo, cclk, eoc;
  wire [8:0] up, dn;
  wire [9:0] mid, d;

  sar_logic dut (
      .clk, .rst_n, .rng, .cmp_p, .cmp_n,
      .tps, .trk, .trklo, .cclk, .up, .dn, .mid, .d, .eoc
  );

  // ---------------- bookkeeping ----------------
  int passed = 0, failed = 0;
  localparam int NSEC = 5;
  string sec_name[NSEC] = '{"a-codes", "c-range", "d-reset", "d-first", "e-reset"};
  int sec_pass[NSEC] = '{0, 0, 0, 0, 0};
  int sec_fail[NSEC] = '{0, 0, 0, 0, 0};
  int sec = 4;  // section index: the checks run under this section

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
      sec_pass[sec]++;
    end else begin
      failed++;
      sec_fail[sec]++;
      if (failed <= 40) $display("FAIL t=%0.1f ns [%s] %s", $realtime, sec_name[sec], what);
    end
  endtask

  // ---------------- clock that can stop ----------------
  bit clk_run = 1'b1;
  always #(TH) if (clk_run) clk = ~clk;

  // ---------------- behavioural array and comparator ----------------
  real vind = 0.0;          // differential input, V
  localparam real VREF = 0.5;
  real vs[10];              // stored differential bottom level per group
  bit  vs_float[10];        // group stored with no driver and no segment

  // weight in units of group i (mid index): i = 9..1 -> C8..C0, 0 -> CD
  function automatic real wt(input int i);
    return (i == 0) ? 1.0 : real'(1 << (i - 1));
  endfunction

  // differential level a group's driver holds
  function automatic real vb(input int i);
    if (i > 0 && up[i-1] === 1'b1) return VREF;
    if (i > 0 && dn[i-1] === 1'b1) return -VREF;
    return 0.0;
  endfunction

  // 1 unless exactly one of up/dn/mid of group i is on
  function automatic bit floats(input int i);
    int on;
    on = (mid[i] === 1'b1);
    if (i > 0) on += (up[i-1] === 1'b1) + (dn[i-1] === 1'b1);
    return on != 1;
  endfunction

  always @(negedge tps) if (rst_n) begin
    bit tr;
    for (int i = 0; i < 10; i++) begin
      tr = (i == 9) ? trk : trklo;
      if (tr) begin
        vs[i] = vind;
        vs_float[i] = 1'b0;
      end else begin
        vs[i] = vb(i);
        vs_float[i] = floats(i);
      end
    end
  end

  always @(posedge cclk) begin
    real diff;
    bit any_fl;
    diff = 0.0;
    any_fl = 1'b0;
    for (int i = 0; i < 10; i++) begin
      diff += wt(i) / 512.0 * (vb(i) - vs[i]);
      any_fl |= floats(i) | vs_float[i];
    end
    check(!any_fl, "every group driven and stored at a decision");
    #10;  // the latch resolves inside the cclk-high half
    cmp_n = (diff < 0.0);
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

  function automatic int ideal_code(input real v, input bit full);
    real x;
    int c;
    x = full ? v / 2.0 : v;     // k = 1/2 in the full range
    c = $floor(x * 1024.0 + 512.0);
    if (c < 0) c = 0;
    if (c > 1023) c = 1023;
    return c;
  endfunction

  // outputs that are X or Z (bit by bit: Icarus 13's $isunknown misreads a
  // concatenation of these nets)
  function automatic int unknown_outputs();
    logic [42:0] outs;
    int k;
    outs = {tps, trk, trklo, cclk, up, dn, mid, d, eoc};
    k = 0;
    for (int i = 0; i < 43; i++) if (outs[i] !== 1'b0 && outs[i] !== 1'b1) k++;
    return k;
  endfunction

  task automatic check_hold(input string when);
    check(tps === 1'b1 && trk === 1'b0 && trklo === 1'b0 && cclk === 1'b0 &&
          up === 9'd0 && dn === 9'd0 && mid === 10'h3ff && d === 10'd0 &&
          eoc === 1'b0, {"hold state ", when});
  endtask

  task automatic check_schedule();
    bit e_tps, e_trk, e_trklo, e_cclk, e_eoc;
    bit [8:0] e_up, e_dn;
    bit [9:0] e_mid, e_d;
    check(unknown_outputs() == 0,
          "(e) no output X or Z");
    if (n < 0) begin
      check_hold("in reset / before r(0)");
      return;
    end
    e_tps   = (n <= 3);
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
    check(tps === e_tps, $sformatf("tps in cycle %0d half %0d", n, h));
    check(trk === e_trk, $sformatf("trk in cycle %0d half %0d", n, h));
    check(trklo === e_trklo, $sformatf("trklo in cycle %0d half %0d (range %0d)", n, h, rng_conv));
    check(cclk === e_cclk, $sformatf("cclk in cycle %0d half %0d", n, h));
    check(mid === e_mid, $sformatf("mid %b, expected %b in cycle %0d half %0d", mid, e_mid, n, h));
    check(up === e_up && dn === e_dn,
          $sformatf("up %b dn %b, expected %b %b in cycle %0d half %0d", up, dn, e_up, e_dn, n, h));
    check(eoc === e_eoc, $sformatf("eoc in cycle %0d half %0d", n, h));
    check(d === e_d, $sformatf("d %0d, expected %0d in cycle %0d half %0d", d, e_d, n, h));
  endtask

  always @(posedge clk) begin
    h = 1'b0;
    if (!rst_n) n = -1;
    else if (n < 0 || n == 15) begin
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
    #1;
    if (checking) begin
      check(unknown_outputs() == 0, "(e) no X/Z at reset");
      check_hold("1 ns after rst_n fell");
    end
  end

  // ---------------- timing monitors ----------------
  realtime last_clk = -1.0, last_rst = -1.0;
  always @(clk) last_clk = $realtime;
  always @(rst_n) last_rst = $realtime;

  always @(tps or trk or trklo or cclk or up or dn or mid or d or eoc)
    if (checking) begin
      #0;
      check($realtime == last_clk || $realtime == last_rst,
            "outputs change only at a clock edge or at reset");
    end

  always @(up or dn or mid)
    if (checking) check(!cclk || $realtime == last_rst, "(b) no cap moves while cclk is high");

  always @(cclk)
    if (checking) check(!(cclk && !clk), "(b) cclk never high while clk is low");

  // ---------------- stimulus ----------------
  // wait for the falling edge that ends cycle n (f(n)) of the running conversion
  task automatic wait_f(input int cyc);
    do @(negedge clk); while (n != cyc);
  endtask

  task automatic wait_r(input int cyc);
    do @(posedge clk); while (n != cyc);
  endtask

  // one conversion: set input and range in cycle 15's second half (before
  // r(0)), run it, judge its code at f(15)
  task automatic convert(input real v, input bit full, input string what);
    int want;
    #30;
    vind = v;
    rng  = full;
    want = ideal_code(v, full);
    wait_f(15);
    #2;
    check(d === want[9:0] && eoc === 1'b1,
          $sformatf("%s: code %0d, expected %0d (range %0d, vind %f)", what, d, want, full, v));
  endtask

  function automatic real centre(input int c, input bit full);
    return (c - 511.5) * (full ? 2.0 : 1.0) / 1024.0;
  endfunction

  int codes[] = '{0, 1, 255, 256, 511, 512, 767, 768, 1022, 1023, 100, 900};
  int seed = 20240611;

  initial begin
    int c, want;
    // time 0: reset from the start; hold state with no clock edge yet
    rst_n = 1'b0;
    #2;
    checking = 1'b1;
    sec = 4;
    check(unknown_outputs() == 0,
          "(e) no X/Z 2 ns after reset at time 0");
    check_hold("at time 0");
    $display("reset_unknown = %0d", unknown_outputs());
    // reset 3 cycles, released on a falling edge
    repeat (3) @(posedge clk);
    @(negedge clk);
    #20 rst_n = 1'b1;

    // (a) codes in both ranges
    sec = 0;
    for (int full = 0; full <= 1; full++) begin
      foreach (codes[k]) convert(centre(codes[k], full), full, $sformatf("code %0d", codes[k]));
      convert(full ? 1.2 : 0.6, full, "over-range +");
      convert(full ? -1.2 : -0.6, full, "over-range -");
      for (int k = 0; k < 8; k++) begin
        c = $urandom(seed) % 1024;
        seed = seed + 1;
        convert(centre(c, full), full, $sformatf("random code %0d", c));
      end
    end

    // (c) RNG toggled in track and mid-conversion
    sec = 1;
    // conversion registered low; pin goes high in track (cycle 1)
    #30 vind = centre(300, 0); rng = 1'b0;
    wait_r(1); #30 rng = 1'b1;
    wait_r(2); #30 rng = 1'b0;
    wait_r(3); #30 rng = 1'b1;
    wait_f(15); #2;
    check(d === 10'd300, $sformatf("low range kept when RNG rose in track: %0d", d));
    // next conversion registers full (pin high at r(0)); pin falls mid-conversion
    #30 vind = centre(700, 1);
    wait_r(8); #30 rng = 1'b0;
    wait_r(10); #30 rng = 1'b1;
    wait_r(12); #30 rng = 1'b0;
    wait_f(15); #2;
    check(d === 10'd700, $sformatf("full range kept when RNG fell mid-conversion: %0d", d));
    // next registers low (pin low at r(0)); pin rises in its cycle 0 second half
    #30 vind = centre(767, 0);
    wait_f(0); #30 rng = 1'b1;
    wait_f(15); #2;
    check(d === 10'd767, $sformatf("low range kept when RNG rose after r(0): %0d", d));
    // and the one after registers full
    #30 vind = centre(256, 1);
    wait_f(15); #2;
    check(d === 10'd256, $sformatf("full range taken at the next r(0): %0d", d));

    // (d) reset with the clock stopped high in cycle 9 (cclk high)
    sec = 2;
    #30 vind = centre(600, 0); rng = 1'b0;
    wait_r(9);
    #40 clk_run = 1'b0;  // clock stops high, cclk high
    #17.3 rst_n = 1'b0;
    #1 check_hold("clock stopped high, 1 ns after reset");
    #1000 check_hold("clock stopped high, 1 us later");
    #53.1 clk_run = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk);
    #20 rst_n = 1'b1;
    // the first conversion after reset
    sec = 3;
    vind = centre(513, 0);
    wait_f(15); #2;
    check(d === 10'd513 && eoc === 1'b1, $sformatf("first conversion after reset (clock stopped high): %0d", d));

    // reset with the clock stopped low in cycle 12, full range
    sec = 2;
    #30 vind = centre(50, 1); rng = 1'b1;
    wait_f(12);
    #40 clk_run = 1'b0;  // clock stops low
    #11.7 rst_n = 1'b0;
    #1 check_hold("clock stopped low, 1 ns after reset");
    #2000 check_hold("clock stopped low, 2 us later");
    #7 clk_run = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk);
    #20 rst_n = 1'b1;
    sec = 3;
    wait_f(15); #2;
    check(d === 10'd50 && eoc === 1'b1, $sformatf("first conversion after reset (clock stopped low): %0d", d));
    // a conversion after that, to see the sequence continue
    #30 vind = centre(1000, 1);
    wait_f(15); #2;
    check(d === 10'd1000, $sformatf("second conversion after reset: %0d", d));

    #300;
    for (int i = 0; i < NSEC; i++)
      $display("section %-8s %0d passed, %0d failed", sec_name[i], sec_pass[i], sec_fail[i]);
    $display("conversions = %0d", conv_count);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "sar_logic bench failed");
    $finish;
  end

  // a stalled bench fails
  initial begin
    #2ms;
    $display("FAIL bench timed out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "timeout");
  end

endmodule
