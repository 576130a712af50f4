`timescale 1ns / 1ps
// sar_logic: conversion sequencer and successive-approximation register of the
// Nakvel 10-bit SAR ADC, 16 cycles of CLK a conversion; its timing and reset rule
// are section 4 of doc/datasheet.md. Group index: up[8]/dn[8]/mid[9] = C8 ..
// up[0]/dn[0]/mid[1] = C0, mid[0] = CD (one-hot per group, all zero while it tracks).

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rng,     // 0: low range (+-0.5 V), 1: full range (+-1 V)
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic       cmp_p,   // latch outp, complement of cmp_n (not used)
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       cmp_n,   // latch outn: the decision D, 1 when TOPP < TOPN
    output logic       tps,     // 1: top plates to VCM
    output logic       trk,     // C8 segment tracks
    output logic       trklo,   // C7..C0, CD segments track (low range)
    output logic       cclk,    // comparator clock
    output logic [8:0] up,      // group to VREF
    output logic [8:0] dn,      // group to VREFN
    output logic [9:0] mid,     // group to VMID (mid[0] = CD)
    output logic [9:0] d,       // conversion result
    output logic       eoc,     // end of conversion
    input  logic       test,    // 1: production self-test, taken at r(0)
    output logic       ten,     // 1: self-test bias and ramps on, test switches closed
    output logic       trst     // 1: the ramps held in reset
);

  // CLK may stop only while rst_n is low: reset acts without a clock and is the hold state.
  // ---------------- rising-edge state ----------------
  logic       active;   // 0 in reset until r(0) of the first conversion
  logic [3:0] cnt;      // cycle number n within the conversion
  logic       rng_q;    // range registered at r(0)
  logic       tps_q;    // 1 in cycles 0..3
  logic       conv_q;   // 1 in cycles 5..15: every group driven
  logic       ten_q;    // 1 in a test conversion
  logic       trst_q;   // 1 in the test's first TRST_CONV conversions
  logic [1:0] twait;    // test conversions left with the ramps in reset, after this one

  // the self-test bias has 10 us from ten to settle (row testbias_startup): the ramps
  // stay in reset for 3 conversions (12 us at 4 MHz) and run from r(0) of the fourth
  localparam logic [1:0] TRST_CONV = 2'd3;

  logic [3:0] cnt_next;
  assign cnt_next = active ? cnt + 4'd1 : 4'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active <= 1'b0;
      cnt    <= 4'd0;
      rng_q  <= 1'b0;
      tps_q  <= 1'b1;
      conv_q <= 1'b0;
      ten_q  <= 1'b0;
      trst_q <= 1'b0;
      twait  <= 2'd0;
    end else begin
      active <= 1'b1;
      cnt    <= cnt_next;
      // At r(0): the range and the self-test's state, so that each conversion is wholly
      // normal or wholly in test (it converts as usual); a test latches RNG for its length.
      if (cnt_next == 4'd0) begin
        if (!test) begin
          ten_q  <= 1'b0;
          trst_q <= 1'b0;
          twait  <= 2'd0;
          rng_q  <= rng;
        end else if (!ten_q) begin
          ten_q  <= 1'b1;
          trst_q <= 1'b1;
          twait  <= TRST_CONV - 2'd1;
          rng_q  <= rng;
        end else if (twait != 2'd0) begin
          twait  <= twait - 2'd1;
        end else begin
          trst_q <= 1'b0;
        end
      end
      tps_q  <= (cnt_next < 4'd4);
      conv_q <= (cnt_next >= 4'd5);
    end
  end

  // ---------------- falling-edge state ----------------
  logic       trk_q;    // 1 from f(0) to f(4)
  logic       first_q;  // 1 from reset to f(0) of the first conversion
  logic       trklo_q;  // trk_q in the low range
  logic       cen_q;    // comparator clock enable, 1 from f(5) to f(15)
  logic [9:1] sar_q;    // decisions D9..D1 (D0 goes straight into d)
  logic [8:0] dec_q;    // dec_q[g]: cap Cg has left VMID this conversion
  logic [9:0] d_q;
  logic       eoc_q;

  logic       decide;   // this falling edge latches a decision
  assign decide = active && (cnt >= 4'd6);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first_q <= 1'b1;
      trk_q   <= 1'b0;
      trklo_q <= 1'b0;
      cen_q   <= 1'b0;
      sar_q   <= '0;
      dec_q   <= '0;
      d_q     <= '0;
      eoc_q   <= 1'b0;
    end else begin
      first_q <= !active;
      trk_q   <= active && (cnt < 4'd4);
      trklo_q <= active && (cnt < 4'd4) && !rng_q;
      cen_q   <= active && (cnt >= 4'd5) && (cnt <= 4'd14);
      if (decide && cnt <= 4'd14) begin
        // D(15-n) at f(n); cap C(14-n) moves with it (n = 6..14)
        sar_q[4'd15 - cnt] <= cmp_n;
        dec_q[4'd14 - cnt] <= 1'b1;
      end else if (cnt <= 4'd5) begin
        dec_q <= '0;   // cleared in f(0)..f(5), before conv_q uses it again
      end
      if (active && cnt == 4'd15) begin
        d_q   <= {sar_q, cmp_n};
        eoc_q <= 1'b1;
      end else if (cnt == 4'd0) begin
        eoc_q <= 1'b0;
      end
    end
  end

  // ---------------- outputs ----------------
  // run = 0 is the hold state. rst_n also gates the outputs directly, so the
  // hold state holds from the first instant of reset even in a simulator
  // that starts its flops at 0 and sees no reset edge (Verilator in d_cosim).
  logic run;
  assign run = rst_n & active;

  logic       conv;      // every group driven (cycles 5..15)
  assign conv = run & conv_q;

  logic [8:0] idle_mid;  // mid of C8..C0 in cycles 0..4: off if the group samples
  assign idle_mid = {1'b0, {8{rng_q}}};

  // The top switch's gate doubler charges only while tps is low, and after power-up or a
  // long reset it has not: the first conversion after reset opens the top plates from
  // r(0) to f(0), before its track, so that the doubler is charged when tracking starts.
  assign tps      = (tps_q & !(run & first_q)) | !run;
  assign trk      = trk_q & rst_n;
  assign trklo    = trklo_q & rst_n;
  assign cclk     = clk & cen_q & rst_n;
  assign up       = {9{conv}} & dec_q & sar_q;
  assign dn       = {9{conv}} & dec_q & ~sar_q;
  assign mid[9:1] = {9{!run}} | (conv ? ~dec_q : idle_mid);
  assign mid[0]   = !run | conv | rng_q;
  assign d        = d_q & {10{rst_n}};
  assign eoc      = eoc_q & rst_n;
  assign ten      = ten_q & rst_n;
  assign trst     = trst_q & rst_n;

endmodule
