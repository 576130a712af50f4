# Nakvel

Nakvel is a 10-bit, 250 kS/s, fully differential SAR ADC macro on IHP SG13G2
(sg13_lv MOS, cap_cmim, rhigh) for a wearable health monitor. It has two
input ranges, +-0.5 V and +-1.0 V differential, chosen by the RNG pin and set
inside the converter by charge redistribution: the low range samples the
input on the whole 512-unit array of each side, the full range on its MSB
half (C8) alone while the other half's bottom plates sit at VMID, so the
redistributed charge scales the input by one half with no amplifier. Supply
1.08-1.32 V, 0-85 C, reference 0.5 V.

This release is the whole converter at typical as first-cut transistors:
every block of the architecture is a hand-written SPICE subcircuit in ip/,
the conversion logic is synthesisable SystemVerilog (rtl/) running inside the
same ngspice simulation through d_cosim (Verilator), and the transistor rows
of the specification each have a bench. Corners, mismatch closure, the drawn
array, the error-and-noise model and the logic's flow come next; what is not
met or not built stands in signoff/pending.

## Block diagram

```
 VINP -[bootswitch P: booster8 + boosterLO]- b8p..b0p,bdp -[cdac_array P]- TOPP -+
                              refdrv x10 (P) -+                                   +-[preamp]-[latch]- cmp -+
 VINN -[bootswitch N: booster8 + boosterLO]- b8n..b0n,bdn -[cdac_array N]- TOPN -+                         |
 VCM --[topswitch]-- TOPP, TOPN                                                                            |
 VREF, VREFN -[refmid]- VMID -> refdrv (P and N)                                                           |
 CLK, RST_N, RNG -> [sar_logic: SystemVerilog in d_cosim] <-------------------------------------------------+
        +-> tps, trk, trklo, cclk, up[8:0], dn[8:0], mid[9:0] (into transistor inverters); D[9:0], EOC
```

| file | block |
|---|---|
| ip/bootswitch.spice | two clock boosters a side (C8's segment on trk, the LSB half's nine on trklo) and the segment switches |
| ip/cdac_array.spice | one side: C8..C0 = 256..1 units and a dummy, 2.5 um x 2.5 um cap_cmim units (about 5.0 pF a side) |
| ip/topswitch.spice | top plates to VCM (PMOS, well at VCM) and the VCM decap |
| ip/refdrv.spice | one bottom-plate driver: VREF, VMID, VREFN or open, break-before-make |
| ip/refmid.spice | VMID divider (rhigh) and the VREF and VMID decaps |
| ip/preamp.spice | dynamic integrating preamplifier, PMOS input pair |
| ip/latch.spice | StrongARM latch with NMOS inputs and an SR output stage |
| ip/nakvel.spice | the top: both sides, the comparator and the logic |
| ip/sar_digital.spice | the logic in d_cosim behind its bridges (explicit edges) |
| rtl/sar_logic.sv, rtl/sar_cosim.sv | the conversion logic and its d_cosim wrapper |

Timing, 16 cycles of a 4 MHz CLK per conversion: track from f(0), the
sampling instant at r(4) (top plates open first), all bottom plates to VMID
at r(5), ten decisions D9..D0 at r(6)..r(15) with each cap moved on the
falling edge that latches its decision, D[9:0] and EOC at f(15). RNG is
registered at r(0) and a change takes effect on the next conversion.
**CLK may stop only while RST_N is low.** RST_N acts without a clock and is
the hold state (segments open, bottom plates at VMID, top plates at VCM,
boosters precharging); hold it at least 2 clock cycles after the clock
(re)starts, and the first conversion after it is valid.

## Results

RESULTS_TABLE

## Commands

    make          # build the logic, run the convert bench at typical, print its codes
    make test     # everything CI checks (.ci/run calls it)

`make bench B=thd CORNER=ff_hot` runs one bench at one corner while designing.

## Tools this project needs

- `signoff`, the sign-off command (`signoff run signoff/nakvel.toml`). Only
  a last line of **SIGNOFF PASS** means signed off; SIGNOFF OPEN means that
  every failure is on the list signoff/pending, which CI prints.
- ngspice 45 with XSPICE d_cosim and its vlnggen script, Verilator, Icarus
  Verilog, Yosys (read_slang built in), Python 3 with numpy and pytest, and the
  IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2). .ci/run installs the Python
  packages and Debian's make, and stops with an error if any other is missing.

## Layout of the repository

ip/ blocks, rtl/ logic, benches/ ngspice decks and their post scripts,
signoff/ the configuration, the locked limits (an equal copy) and the pending
list, tests/ product tests (tests/cases: inputs the project wrote), tools/
small project tools, docs/ design review, design notes and CI times.
