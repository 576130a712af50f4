`timescale 1ns / 1ps
// sar_cosim: sar_logic with vector ports for ngspice's d_cosim (Verilator).
//
// vlnggen takes the port order of the Verilated class, which Verilator sorts
// by storage size (8-, 16-, 32-, 64-bit), not the source order; and its shim
// reads port bit i as (1 << i) on an int, so a port wider than 32 bits reads
// wrong bits (bit 39 comes back as bit 7). Hence one input vector and two
// output vectors of at most 32 bits. Generated order: din (8-bit storage),
// dout_dat (16-bit), dout_ctl (32-bit); rtl/Makefile.inc checks it after
// every build. d_cosim maps the first node of its input list to din[5] and
// the first node of its output list to dout_dat[12], then down each vector:
//
//   din[5:0]       = {clk, rst_n, rng, cmp_p, cmp_n, test}
//   dout_dat[12:0] = {d[9:0], eoc, ten, trst}
//                    bit 12..3 d9..d0, bit 2 eoc, 1 ten, 0 trst
//   dout_ctl[31:0] = {~tps, trk, trklo, cclk, up[8:0], dn[8:0], ~mid[9:0]}
//                    bit 31 tps inverted, 30 trk, 29 trklo, 28 cclk,
//                    27..19 up8..up0, 18..10 dn8..dn0,
//                    9..0 mid9..mid0 inverted
//
// tps and mid leave inverted and the d_cosim node list inverts them back
// (~node). d_cosim holds every output at 0 until the model first runs, so at
// the operating point and the first instant of a transient the nodes read
// tps = 0 and mid = 0 (top and bottom plates floating) unless the all-0 word
// is the hold state: with the inversion it is (tps = 1, every mid = 1, the
// rest 0; ten = 0 and trst = 0, the self-test off, need none).
//
// so the d_cosim node lists (ip/sar_digital.spice) are
//   in:  [clk rst_n rng cmp_p cmp_n test]
//   out: [d9..d0 eoc ten trst ~tps trk trklo cclk up8..up0 dn8..dn0 ~mid9..~mid0]

module sar_cosim (
    input  logic [5:0]  din,
    output logic [12:0] dout_dat,
    output logic [31:0] dout_ctl
);

  logic       tps, trk, trklo, cclk, eoc, ten, trst;
  logic [8:0] up, dn;
  logic [9:0] mid, d;

  sar_logic u_logic (
      .clk  (din[5]),
      .rst_n(din[4]),
      .rng  (din[3]),
      .cmp_p(din[2]),
      .cmp_n(din[1]),
      .tps  (tps),
      .trk  (trk),
      .trklo(trklo),
      .cclk (cclk),
      .up   (up),
      .dn   (dn),
      .mid  (mid),
      .d    (d),
      .eoc  (eoc),
      .test (din[0]),
      .ten  (ten),
      .trst (trst)
  );

  assign dout_dat = {d, eoc, ten, trst};
  assign dout_ctl = {~tps, trk, trklo, cclk, up, dn, ~mid};

endmodule
