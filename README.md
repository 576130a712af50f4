# Nakvel

Nakvel is a 10-bit, 250 kS/s, fully differential SAR ADC macro on IHP SG13G2
(sg13_lv and sg13_hv MOS, cap_cmim, rppd) for a wearable health monitor. It has two
input ranges, +-0.5 V and +-1.0 V differential, chosen by the RNG pin and set
inside the converter by charge redistribution: the low range samples the
input on the whole 512-unit array of each side, the full range on its MSB
half (C8) alone while the other half's bottom plates sit at VMID, so the
redistributed charge scales the input by one half with no amplifier. Supply
1.08-1.32 V, 0-85 C, reference 0.5 V.

This release is the whole converter at three corners with one side's CDAC
array drawn, the error-and-noise model, and the logic through the stock
OpenROAD flow. Every block is a hand-written SPICE subcircuit in ip/; the
conversion logic is synthesisable SystemVerilog (rtl/) running inside the same
ngspice simulation through d_cosim (Verilator); the array is drawn by a short
klayout.db script (layout/cdac_array.py), checked by KLayout DRC and netgen
LVS, and its extracted netlist (612 cap_cmim units a side, each its own
instance with its own mismatch draw) is what every bench simulates. The model
(model/) takes its parameters from block simulations of that netlist at each
corner and judges DNL and INL by the code-density test of model/code_density.py,
which also judges any record of codes from the command line. The reference
manual is doc/datasheet.md; what is not met stands in signoff/pending.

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
| ip/cdac_array.spice | one side's LVS schematic: C8..C0 = 256..1 units and CD, 2.5 um x 2.5 um cap_cmim, `m = n` (about 5.0 pF a side); vss is the dummies' port |
| layout/cdac_array.py | the drawn array: 32 x 16 active units, common centroid, a ring of 100 dummies (`make layout`; doc/cdac_array.png) |
| ip/topswitch.spice | top plates to VCM: thick-oxide (sg13_hv) NMOS switches with a gate doubled to about 2*VDD, small lv PMOS keepers (well at VCM) that hold the plates until the doubler has run once, and the VCM decap |
| ip/refdrv.spice | one bottom-plate driver: VREF, VMID, VREFN or open, break-before-make |
| ip/refmid.spice | VMID divider (two equal rppd halves of 89 kohm) and the VREF and VMID decaps |
| ip/preamp.spice | dynamic integrating preamplifier, PMOS input pair |
| ip/latch.spice | StrongARM latch with NMOS inputs and an SR output stage |
| ip/nakvel.spice | the top: both sides, the comparator and the logic (nakvel_core), and the production self-test's bias and ramps (nakvel) |
| ip/testbias.spice | the self-test's bias: the ramp currents (pA), the opamps' bias and the levels vg and vst, from VREF and VCM, on only in self-test |
| ip/rampgen.spice | one side's self-test ramp: a Miller integrator on a 9.94 pF MIM C_R, reset by a T-switch, on its input pin through a test switch (rampgen_tswitch, 4/8 um, open in normal operation) |
| benches/rampgen.py | the ramp generator's bench, both sides at a corner: the loop's phase margin with the pin, bootswitch and array as load, the slope over each eighth of the span with the track-start kicks of both ranges, the kick's error at the sampling instant, samples a code, and the off state's pin load and power |
| ip/sar_digital.spice | the logic in d_cosim behind its bridges (explicit edges). Its d_cosim card names the library as `$ROOT/build/logic/sar_cosim.so` (`make logic`), and ngspice does not expand `$ROOT`: in a deck outside the project's benches, set it to the repository's absolute path first (in the repository: `sed -i "/^\.model sar_dig_core/s#\$ROOT#$PWD#" ip/sar_digital.spice`), or d_cosim fails to load the library and the logic never runs |
| rtl/sar_logic.sv, rtl/sar_cosim.sv | the conversion logic and its d_cosim wrapper |
| model/sar.py, model/extracted.py | the model's transfer (charge equations) and its reading of the extracted array |
| model/code_density.py | the code-density test, a library and a command line |
| model/bench.py, model/blocks.py | the model at a corner from the converter bench's runs (30 draws of unit mismatch), the model_held bench, and the runner of project decks |
| benches/converter.py | the converter bench: convert's two decks, the thd deck a range, noise and offset side by side at a corner, then the transistors' and the model's figures |
| flow/run.sh, flow/config.mk, flow/constraint.sdc | the logic through the stock OpenROAD flow, timed at slow and fast with a 5 % derate |

Timing, 16 cycles of a 4 MHz CLK per conversion: track from f(0), the
sampling instant at r(4) (top plates open first), all bottom plates to VMID
at r(5), ten decisions D9..D0 at r(6)..r(15) with each cap moved on the
falling edge that latches its decision, D[9:0] and EOC at f(15). RNG is
registered at r(0) and a change takes effect on the next conversion. The pin
TEST runs the production self-test (doc/datasheet.md, section 9): the
converter converts its own slow ramps; the statistics that judge the codes
on chip are not built yet (signoff/pending).
**CLK may stop only while RST_N is low.** RST_N acts without a clock and is
the hold state (segments open, bottom plates at VMID, top plates at VCM,
boosters precharging); hold it at least 2 clock cycles after the clock
(re)starts, and the first conversion after it is valid.

## Results

The results table of doc/datasheet.md (section 6), from `.ci/run` on a clean clone of commit bf39c17 (empty HOME, 8 cores; 7557 s, exit 2 from signoff/cdac_array.toml alone, below): every row of the
specification and the project's own rows at tt, ss_cold (1.08 V, 0 C, slow
passives) and ff_hot (1.32 V, 85 C, fast passives), made by
`tools/results_table.py` from the run's folder. "Extracted array": every
bench simulated the 612 cap_cmim units a side of layout/cdac_array.py, each
its own instance (signoff's own table calls these runs "on the schematic",
since the other blocks are schematics). The whole converter's rows come from
one run a corner of the converter bench: its transistor figures from convert's
two decks and the thd deck a range, its model figures (DNL, INL, SNDR,
agreement) from the error-and-noise model built from those same runs and the
noise and offset decks, on that same netlist.

| row | limit | tt | worst (corner) | margin | from |
|---|---|---|---|---|---|
| convert_tt | <= 1 LSB | 0 | 0 (tt) | 1 | transistors, extracted array |
| convert | <= 1 LSB | 0 | 0 (tt) | 1 | transistors, extracted array |
| dnl_low | <= 0.5 LSB | 0.1743 | 0.1759 (ff_hot) | 0.3241 | model, extracted array |
| dnl_full | <= 0.5 LSB | 0.1718 | 0.1753 (ff_hot) | 0.3247 | model, extracted array |
| inl_low | <= 1 LSB | 0.2066 | 0.2189 (ff_hot) | 0.7811 | model, extracted array |
| inl_full | <= 1 LSB | 0.1953 | 0.2082 (ff_hot) | 0.7918 | model, extracted array |
| sndr_low | >= 56 dB | 60.05 | 59.92 (ff_hot) | 3.916 | model, extracted array |
| sndr_full | >= 56 dB | 60.03 | 59.93 (ff_hot) | 3.926 | model, extracted array |
| noise_low | <= 0.3 mV rms | 0.1116 | 0.1236 (ff_hot temp=85) | 0.1764 | transistors, extracted array |
| offset_low | <= 3 mV | 1.038 | 1.137 (ff_hot, sigma of 30 samples) | 1.863 | transistors, extracted array |
| offset_full | <= 6 mV | 2.057 | 2.283 (ff_hot, sigma of 30 samples) | 3.717 | transistors, extracted array |
| thd_full | <= -70 dBc | -94.17 | -91.99 (ff_hot) | 21.99 | transistors, extracted array |
| power | <= 50 uW | 3.49 | 3.49 (tt) | 46.51 | transistors, extracted array |
| model_agreement | <= 1 LSB | 0 | 0 (tt) | 1 | model, extracted array |
| logic_bench | <= 0 failures | 0 | 0 (tt) | 0 | RTL (Verilator, Icarus) |
| logic_reset | <= 0 outputs | 0 | 0 (tt) | 0 | RTL (Verilator, Icarus) |
| flow_violations | <= 0 violations | 0 | 0 (tt) | 0 | routed logic (OpenROAD) |
| flow_setup | >= 0 ns | 23.1 | 23.1 (tt) | 23.1 | routed logic (OpenROAD) |
| flow_hold | >= 0 ns | 0.184 | 0.184 (tt) | 0.184 | routed logic (OpenROAD) |
| sndr_full_stretch (stretch) | >= 59 dB | 60.03 | 59.93 (ff_hot) | 0.9259 | model, extracted array |
| dnl_low_stretch (stretch) | <= 0.3 LSB | 0.1743 | 0.1759 (ff_hot) | 0.1241 | model, extracted array |
| dnl_full_stretch (stretch) | <= 0.3 LSB | 0.1718 | 0.1753 (ff_hot) | 0.1247 | model, extracted array |
| vmid_dev | <= 25 mV | 17.52 | 17.76 (ff_hot) | 7.24 | transistors, extracted array |
| offset_repeat | <= 0 misses | 0 | 0 (tt sample 1) | 0 | transistors, extracted array |
| noise_ktc_check | >= 0.9 and <= 1.1 ratio | 1.036 | 1.049 (ff_hot temp=85) | 0.05137 | transistors, extracted array |
| thd_halves | <= 3 dB | 0.03 | 0.04 (ff_hot) | 2.96 | transistors, extracted array |
| model_held_sndr_low | >= 56 dB | 60.6 | 60.58 (ff_hot) | 4.583 | model, extracted array |
| model_held_sndr_low_tt | >= 56 dB | 60.6 | 60.6 (tt) | 4.603 | model, extracted array |
| comparator_gain_low | >= 8 V/V | 11.51 | 8.396 (ff_hot) | 0.3959 | transistors, schematic |
| comparator_gain_low_tt | >= 8 V/V | 11.51 | 11.51 (tt) | 3.508 | transistors, schematic |
| comparator_gain_full | >= 8 V/V | 12.69 | 8.965 (ff_hot) | 0.965 | transistors, schematic |
| comparator_resolve | <= 50 ns | 23.88 | 38.83 (ss_cold) | 11.17 | transistors, schematic |
| comparator_decisions | <= 0 decisions | 0 | 0 (tt) | 0 | transistors, schematic |
| comparator_kickback | <= 0.1 LSB | 0.06574 | 0.06743 (ss_cold) | 0.03257 | transistors, schematic |
| latch_stress | <= 1.45 V | 1.347 | 1.422 (ff_hot) | 0.02811 | transistors, schematic |
| rampgen_phase_margin | >= 60 deg | 67.26 | 63.66 (ff_hot) | 3.66 | transistors, extracted array |
| rampgen_slope_spread | <= 0.1 % | 0.002331 | 0.006824 (ff_hot) | 0.09318 | transistors, extracted array |
| rampgen_kick | <= 0.05 LSB | 0.01444 | 0.01444 (tt) | 0.03556 | transistors, extracted array |
| rampgen_samples | >= 170 samples | 265.7 | 222.3 (ff_hot) | 52.3 | transistors, extracted array |
| rampgen_pin_cap | <= 50 fF | 10.07 | 10.27 (ss_cold) | 39.73 | transistors, extracted array |
| rampgen_off_power | <= 20 nW | 0.1147 | 5.996 (ff_hot) | 14 | transistors, extracted array |
| testbias_startup | <= 10 us | 4.291 | 6.142 (ss_cold) | 3.858 | transistors, schematic |
| testbias_off_power | <= 20 nW | 0.3077 | 6.503 (ff_hot) | 13.5 | transistors, schematic |
| selftest_codes | <= 1 LSB | 0.09267 | 0.09267 (tt) | 0.9073 | transistors, extracted array |

| row | limit | tt | worst (corner) | margin | from |
|---|---|---|---|---|---|
| array_dnl | <= 0.5 LSB | 0.1858 | 0.1858 (tt sample 26) | 0.3142 | transistors, extracted array |
| array_cp | <= 0.1 ratio | 0.03453 | 0.03801 (ff_hot) | 0.06199 | transistors, extracted array |
| array_units | <= 0 groups | 0 | 0 (tt) | 0 | transistors, extracted array |
| array_dnl_corners | <= 0.5 LSB | 0.1858 | 0.1864 (ss_cold sample 26) | 0.3136 | transistors, extracted array |

Verdicts of that run: signoff/nakvel.toml ended SIGNOFF OPEN (every one of its 41 rows met at every corner it names; of the five planted faults three were caught, and the two open are the listed misses fault_circuit_pair_width and fault_ramp_tswitch, in signoff/pending). signoff/cdac_array.toml ended SIGNOFF FAIL: one layout fault's build failed in the kit's PCell library, whose preprocessed modules in TMPDIR the two layout faults' builds raced on; with `make layout` giving each drawing its own TMPDIR (38f3b18) it ended SIGNOFF PASS four times out of four on a clean clone. The whole CI was not rerun after that fix (doc/ci-times.md). Every run of the converter bench ran through at the 500 ps step (doc/design-notes.md, "The stop at a decision: a Newton solve to NaN"). signoff/pending lists every
unmet row, cell and fault with its reason; CI prints it.

`make release` (signoff run --release on both configurations, outside CI),
run on a clean clone of commit 8206360 (the same sources as 66bbbfa's CI run
above; 8 cores, the two configurations side by side, 2026-12-26 03:35 to 05:31):

- signoff/cdac_array.toml: SIGNOFF PASS under the release bars (DRC, LVS,
  extraction, the spec check's 5 items and the 2 faults).
- signoff/nakvel.toml: **SIGNOFF FAIL** (exit 1), so the macro is not
  released. Its spec check passed 30 of 30 rows at every corner it names
  (5784 s), every figure equal to the table above; its faults check failed on
  the one open item, the listed miss fault_circuit_pair_width (3 of 4 faults
  caught, 1138 s), which the release bars do not let stand open. The parts not
  built yet (the self-test, the drawn comparator, switches, drivers and top)
  and the two findings at the crossings stay in signoff/pending; the release
  run judges none of them, and they keep the macro from a release as well.

## Commands

    make          # build the logic, draw the array, run the converter bench at typical, print its codes
    make test     # everything CI checks (.ci/run calls it)
    make layout   # draw the array: build/layout/cdac_array.gds (never committed)
    make crossings  # the blocks' shortest benches at the crossings of the ranges (outside CI; doc/crossings.md)
    make release  # signoff run --release on every configuration (outside CI): only SIGNOFF PASS on each is a release
    make flow     # the logic through the stock OpenROAD flow, timed at slow and fast (signoff sim)
    python3 -m model.code_density FILE   # the code-density test of a record of codes, one integer a line

`make bench B=converter CORNER=ff_hot` runs one bench at one corner while designing.
`make` on a clean clone of 66bbbfa built the logic, drew the array and ran
the converter bench at tt in 27 minutes (six decks, four at a time), printing
its 21 judged codes, all exact, and its rows, all met.

## Tools this project needs

- `signoff`, the sign-off command (`signoff run signoff/nakvel.toml` and
  `signoff run signoff/cdac_array.toml`, run side by side by `make test`). Only
  a last line of **SIGNOFF PASS** means signed off; SIGNOFF OPEN means that
  every failure is on the list signoff/pending, which CI prints.
- ngspice 45 with XSPICE d_cosim and its vlnggen script, Verilator, Icarus
  Verilog, Yosys (read_slang built in), OpenROAD with OpenROAD-flow-scripts
  ($FLOW_HOME, its ihp-sg13g2 platform), Python 3 with numpy, scipy and pytest
  (matplotlib only for tools/datasheet_plots.py), and the
  IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2), KLayout (the kit's PCells, its
  DRC deck), Magic and Netgen (signoff's LVS and extraction). .ci/run installs the Python
  packages and Debian's make, and stops with an error if any other is missing.

The sign-off's DRC runs the kit's maximal KLayout deck (sg13g2_maximal.drc)
on the drawn array, and that deck holds the two rules the specification
names beside the rest: LU.b (the space from N+ active in the p-well to a
substrate tie) and the spacing beside wide lines (M1.e, M1.f, Mn.e, Mn.f).
The project writes no copy of a check its sign-off makes, so no script of
its own measures them.

## Layout of the repository

ip/ blocks, rtl/ logic, layout/ the array's drawing script and its plot,
model/ the error-and-noise model, its bench and the code-density test, flow/
the logic's OpenROAD flow script, benches/ ngspice decks and their post scripts, signoff/ the configurations,
the locked limits (equal copies) and the pending list, crossings/ the
crossings' configuration (outside CI), tests/ product tests (tests/cases:
inputs the project wrote; tests/faults: the planted faults), tools/ small
project tools (bench times, the datasheet's table and plots), doc/ the
datasheet, design review (design_review.rst), design notes, crossings and CI
times.
