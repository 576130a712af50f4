# Nakvel: 10-bit 250 kS/s differential SAR ADC macro, IHP SG13G2

Reference manual of the macro as built in this repository: what it is, its
pins, how to operate it, and what has been shown by simulation. Every figure
names the run that made it. "Extracted" means the drawn array
(layout/cdac_array.py) extracted by Magic, 612 cap_cmim units a side, each its
own instance with its own mismatch draw, together with the other blocks'
hand-written schematics (ip/); signoff's own tables call these runs "on the
schematic" because the other blocks are schematics. "Model" means the
error-and-noise model (model/) with its parameters taken from block simulations
of that same netlist at the same corner. No silicon exists.

## 1. What it is

A fully differential successive-approximation converter with bottom-plate
sampling on a VCM-based switched capacitor array (512 units of 2.5 um x 2.5 um
cap_cmim a side, 9.775 fF each, about 5.26 pF with wiring), gate-boosted
sampling switches, a dynamic integrating preamplifier and a StrongARM latch,
and synthesisable conversion logic (rtl/sar_logic.sv). Two input ranges are
set inside the converter by charge redistribution, with no amplifier:

- low range, RNG = 0: +-0.5 V differential, the whole array samples the input;
  1 LSB = 0.977 mV;
- full range, RNG = 1: +-1.0 V differential, the MSB half (C8, 256 units)
  samples the input while the other half's bottom plates sit at VMID; the
  redistributed charge scales the input by one half; 1 LSB = 1.953 mV.

Output code: straight binary, D[9:0] = 0 at -full scale, 1023 at +full scale,
the 511/512 transition at 0 V differential. The centre of code c is
(c - 511.5) LSB.

## 2. Pins

| pin | direction | what it is |
|---|---|---|
| vinp, vinn | analog in | the differential input, common mode VCM; each side sampled on its own array |
| vcm | analog in | input and top-plate common mode, VDD/2; the macro holds a 10 pF decap on it |
| vref | analog in | reference, 0.5 V; the macro holds its decap (>= 4 Ctot) and the VMID divider |
| vrefn | analog in | low reference, 0 V (tie to vss at the macro) |
| vdd, vss | supply | 1.08-1.32 V; vss also the substrate and the dummies of the array |
| clk | digital in | 4 MHz conversion clock, 50 % duty; may stop only while rst_n is low |
| rst_n | digital in | asynchronous reset to the hold state, active low; release between a falling and a rising edge of clk |
| rng | digital in | range: 0 low (+-0.5 V), 1 full (+-1.0 V); registered once a conversion at r(0) |
| test | digital in | production self-test: 1 runs the converter on its own ramps (section 9); registered once a conversion at r(0); 0 in normal operation |
| d9..d0 | digital out | the last conversion's code, D9 the MSB; holds from f(15) to the next f(15) |
| eoc | digital out | high for one clock period from f(15): a new code is on d9..d0 |

## 3. Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 85 | C |
| VREF (VREFN = 0) | | 0.5 | | V |
| VCM | | VDD/2 | | V |
| clock | | 4 | | MHz (16 cycles a conversion: 250 kS/s) |
| source impedance of VREF, VCM, each input (as simulated) | | 100 | | ohm |
| input per side, full range | 0.04 (ss_cold) | | 1.16 (ff_hot) | V |

The benches feed every supply and signal through a real source impedance
(VDD through 1 ohm, VREF, VCM, the clock and each input through 100 ohm, the
inputs with 1 pF to ground) with 0.5 ns edges. The corners simulated are tt
(1.2 V, 27 C), ss_cold (1.08 V, 0 C, slow passives) and ff_hot (1.32 V, 85 C,
fast passives); the noise row also at 85 C at each; the crossings of the ranges
in doc/crossings.md.

## 4. Conversion timing

Sixteen cycles of CLK a conversion; r(n) is the rising edge that starts cycle
n, f(n) = r(n) + 125 ns.

| edge | what happens |
|---|---|
| r(0) | RNG registered; drivers of the sampling groups off; top plates to VCM (in the first conversion after reset, at f(0): until then the top switch's gate doubler charges) |
| f(0) | track starts (C8's segment; the LSB half's too in the low range), 0.875 us |
| r(4) | top plates open: the sampling instant |
| f(4) | segments open |
| r(5) | every bottom plate to VMID; the array settles for a whole cycle |
| r(6)..r(15) | the comparator decides D9..D0, one a cycle, in the high half |
| f(6)..f(14) | the decision is latched and the next cap moves (C8 at f(6) .. C0 at f(14)) |
| f(15) | D0 latched; D[9:0] and EOC update |

Reset and a stopped clock are the hold state: segments open, bottom plates at
VMID, top plates at VCM, the boosters precharging. Hold rst_n low for at least
2 clock cycles after the clock (re)starts: the first conversion after release
is valid (converter bench, its convert decks, every corner). The top switch's gate is doubled by a
capacitor that charges only while the top plates are open; after power-up it
is empty, so the first conversion after reset opens the top plates from r(0)
to f(0) to charge it (until then lv PMOS keepers hold the plates near VCM). A
change of RNG takes effect on the next conversion, except during the
self-test, which holds the range it latched when it started (section 9).

## 5. The two ranges

Both ranges convert with the same reference and the same steps; only which
groups sample differs. In the full range the input is attenuated by one half
before the comparator, so offset and noise referred to the input double
against the low range while the LSB doubles too. The comparator's input common
mode is VMID (about 0.25 V) in the low range and (VCM + VMID)/2 (0.40-0.46 V)
in the full range; both are inside the preamplifier's range.

## 6. Results

Run: `.ci/run` on a clean clone of commit bf39c17 (empty HOME, 8 cores; 7557 s; signoff/nakvel.toml SIGNOFF OPEN, every row met, the two open items listed fault misses; signoff/cdac_array.toml failed on a layout fault's build that raced in the kit's PCell library, fixed in 38f3b18 and then SIGNOFF PASS on its own run, README), which runs `signoff run signoff/nakvel.toml` and
`signoff run signoff/cdac_array.toml` side by side; corners tt (1.2 V, 27 C),
ss_cold (1.08 V, 0 C, slow passives) and ff_hot (1.32 V, 85 C, fast
passives), every row at every corner it names. The table is made by
`python3 tools/results_table.py signoff/nakvel.toml build/signoff/nakvel` from
that run's folder (and the same for signoff/cdac_array.toml); "from" says what
each figure comes from: the transistor benches on the extracted array, the
comparator's block bench on schematics alone (5 pF MIM fixtures for the
plates), the model on the extracted array, or the logic. The whole
converter's figures, the transistors' and the model's, come from one run a
corner of the converter bench (benches/converter.py). The worst is the
corner (and sample) where the row is closest to its limit; the margin is the
distance to the limit (negative: missed).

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

The drawn array's own configuration (signoff/cdac_array.toml, kind analog:
KLayout DRC 0 errors, netgen LVS match, extracted):

| row | limit | tt | worst (corner) | margin | from |
|---|---|---|---|---|---|
| array_dnl | <= 0.5 LSB | 0.1858 | 0.1858 (tt sample 26) | 0.3142 | transistors, extracted array |
| array_cp | <= 0.1 ratio | 0.03453 | 0.03801 (ff_hot) | 0.06199 | transistors, extracted array |
| array_units | <= 0 groups | 0 | 0 (tt) | 0 | transistors, extracted array |
| array_dnl_corners | <= 0.5 LSB | 0.1858 | 0.1864 (ss_cold sample 26) | 0.3136 | transistors, extracted array |

What else the run printed:
- Figures of merit (power at tt, 3.490 uW, with the worst SNDR, 59.92 dB in the low range at ff_hot, ENOB 9.66): Walden P/(2^ENOB fs) = 17.3 fJ a conversion step; Schreier SNDR + 10 log10((fs/2)/P) = 165.5 dB.
- power at ss_cold and ff_hot (the row holds tt): 3.1919 uW at ss_cold, 4.33018 uW at ff_hot (converter bench, low range, conversions 1-8).
- VMID's mean deviation from VREF/2 while converting (low / full range):
  15.71 / 17.52 mV at tt, 15.20 / 16.76 mV at ss_cold, 16.62 / 17.76 mV at ff_hot (row vmid_dev).
- model: the effects on codes it models are the VREF pin's drop (+0.29 to +0.34 LSB at the
  end codes) and the comparator's threshold (within the offset search's
  0.0625 mV step); Cp moves no code. Its levels are the convert decks'
  averages over their steady conversions (VREF pin 0.49967-0.49972 V, VMID
  0.2652-0.2678 V), its harmonics the thd decks' held records. 1,173,943
  samples a code-density record (beta = 0.1 LSB at 99 % for 10 % over-range;
  "Full-Speed Testing of A/D Converters", section 2.3), 30 draws of unit
  mismatch a corner and range.
- converter bench, thd decks: thd_low_dbc -94.03 / -96.08 / -92.22 dBc at tt / ss_cold / ff_hot (the row judges thd_full); the bootswitch's largest |Vgs|, |Vgd|, |Vds| at ff_hot 1.4248 / 1.3854 / 1.4248 V (budget 1.45 V).
- The planted faults, each caught on its figure or listed: the preamp's pair typed w=4.8u (fault_circuit_pair_width) no longer fails noise_low, 0.188 / 0.142 / 0.163 mV at ff_hot / ss_cold / tt (a listed miss in signoff/pending); the same typo against the comparator's gain at tt (fault_circuit_pair_width_gain, row comparator_gain_low_tt): 7.081 V/V (at least 8); C7's segment gate on the unboosted trklo (fault_circuit_model, row model_held_sndr_low_tt): 48.551 dB (at least 56) at tt; trklo registered from the raw RNG pin (fault_logic): 26464 failures (at most 0) at tt; the ramp's T-switch shunt left out (fault_ramp_tswitch): slope spread 0.0024 % at tt and 0.0108 % at ff_hot (at most 0.1 %), and at ss_cold a failed run with no figure, so not caught (a listed miss); one C8 unit wired into C7 (layout fault, signoff/cdac_array.toml): 2.13569 LSB (at most 0.5) at tt sample 28, and LVS refuses it (signoff/cdac_array.toml on a clean clone of 38f3b18).

![DNL and INL against code, both ranges](model_dnl_inl.png)

![output spectrum, both ranges](model_spectrum.png)

The two plots are made by `python3 tools/datasheet_plots.py` from the converter
bench's run folder at ff_hot of the CI of 66bbbfa (the model's worst draws
there; its DNL, INL and SNDR at ff_hot are the same in the CI of bf39c17).

## 7. Area

| part | size | source |
|---|---|---|
| one side's drawn array (cdac_array) | 170.7 um x 90.9 um = 15,517 um^2 (34 x 18 cells on a 5 um pitch, 512 active units and 100 dummies) | layout/cdac_array.py, `make layout` |
| conversion logic, routed (stock OpenROAD flow, ihp-sg13g2) | 289 standard cells (4,273 um^2 of cells) on a 150 um x 150 um die with a 110 um x 110 um core (11,583 um^2), routed with no violation | flow/run.sh, bench flow |

The rest of the macro (boosters, drivers, comparator, decaps) is not drawn;
the two arrays (31,034 um^2 drawn) and the decaps (VREF 22 pF, VMID 12 pF
and VCM 10 pF: 29,305 um^2 of MIM in seven devices of at most 4,886 um^2,
ip/refmid.spice and ip/topswitch.spice) set the macro's size.

![the drawn array](cdac_array.png)

## 8. Known limitations

- **Simulation only.** One side's array is drawn and extracted; every other
  block is a hand-written schematic with estimated wire loads, and the rest of
  the macro is not drawn. Magic's wiring capacitance of the array does not
  follow the cap corner.
- **Noise is an estimate.** ngspice has no periodic noise analysis and its
  devices are silent in transient: noise_low comes from .noise on the preamp
  held at its mid-window point, weighted by the window's sinc^2, plus the
  latch over G, the load's reset kT/C and the sampled kT/C, all referred
  through a (benches/noise.sp). The model takes the same parts at 85 C at
  every corner and the low range's common mode for both ranges.
- **The top switch's gate is doubled.** Its thick-oxide NMOS switches take
  their gate from a capacitor doubler that charges only while the top plates
  are open; the first conversion after reset opens them from r(0) to f(0) for
  it (section 4). Until then two small lv PMOS keepers hold the plates near
  VCM; they add about 5 % to the sampled kT/C noise power (noise_ktc_check
  1.049 at ff_hot, noise bench, extracted array).
- **The full range's held-signal THD** read -78 dBc at ss_cold in the CI of
  81f547e (the results table), from a bench that recorded VMID's start-up.
  At the converter's 4 us a sample after a settling run, both ranges read -92 to
  -96 dBc at tt, ss_cold and ff_hot, on the extracted array and on the LVS
  schematic alike (thd, signoff sim, one corner a run; doc/design-notes.md,
  "The full range's THD on the extracted array"): a third harmonic, far
  inside the -70 dBc row, whose cause is not yet shown (the notes' guess is
  the preamp's state after the bench's window each sample).
- **Stretch rows.** Met: the full range's SNDR 59.93 dB and the low range's
  59.92 dB at ff_hot against the 59 dB stretch (model, converter bench,
  ff_hot, worst of 30 draws, extracted array; an ideal 10-bit converter reads
  60.96 dB at -1 dBFS); the DNL stretch rows (0.3 LSB) read 0.176 LSB worst
  there.
- **The model leaves out** settling, kickback (at most 0.07 LSB), top-plate
  leakage and any change of the comparator's threshold with the residue
  within a conversion; model/bench.py says why for each. Its DNL and INL are
  a code-density test of the model, not a measurement of transistors: no
  whole-converter transient is long enough for 1.17 M samples.
- **Clock and reset.** CLK may stop only while RST_N is low. The comparator
  clock cclk is CLK gated by a 3-input AND of CLK, a falling-edge-registered
  enable and RST_N; the flow's timing (OpenSTA) made no clock-gating check on
  a 3-input gate, so that check rests on the enable's half-cycle timing read
  from the slow corner's report (0.48 ns after CLK falls, against 125 ns).
- **Two of the kit's rules are measured by the sign-off's DRC alone.** LU.b
  (the space from N+ active in the p-well to a substrate tie) and the
  spacing beside wide lines (M1.e, M1.f, Mn.e, Mn.f) are rules of the kit's
  maximal KLayout deck (sg13g2_maximal.drc), which `signoff run
  signoff/cdac_array.toml` runs on the drawn array; the project writes no
  copy of a check its sign-off makes, so no script of its own measures them.
  The drawn array holds no active area, so LU.b has nothing to measure in it
  yet.
- **The flow's density rules** (15 markers: fill of active, gate poly,
  Metal1-5 and TopMetal1-2 over the block's own die) are chip-level and are
  printed apart from the flow's violations; the chip's fill meets them.
- **No trim.** Offset is before trim: section 6 gives its sigma of 30 samples a corner.
- **The simulator's step.** The kit's PSP103 and r3_cmc models have no
  limiting, so one Newton solve across the onset of the latch's regeneration
  can run to NaN, and ngspice 45 retries every smaller step from that vector:
  the whole-converter decks stopped at one decision or another. Every deck in
  which the latch regenerates holds its step to at most 500 ps (the
  comparator and noise decks use 20-50 ps), and every run of the converter
  bench runs through (doc/design-notes.md, "The stop at a decision: a Newton
  solve to NaN"). It doubles the whole-converter decks' cost.
- **CI time.** The last whole CI run (bf39c17) took 7557 s on 8 cores, its
  last 27 minutes beside a second run; alone about 6780 s, under the 7200 s
  CI is given with little to spare. The 500 ps step doubles the
  whole-converter decks' cost, and the converter bench's three runs and the
  offset bench's 90 samples take most of the cores' time (doc/ci-times.md).

## 9. Production self-test (pin test)

In self-test the converter converts, continuously and at its own clock, two
slow differential ramps made on chip: a linear ramp's code density is flat,
so each code's count of samples measures its width ("Full-Speed Testing of
A/D Converters", section 2, with a ramp's uniform density in place of the
sine's). The codes come out on d9..d0 with eoc as in normal operation. The
statistics that turn them into a verdict on chip (the pins tsel[2:0], tdone
and tpass, and their registers) are not built yet (signoff/pending,
selftest_logic and selftest_model); until then a tester counts the codes
itself. The test checks the array, the drivers, the comparator, the
sampling switches and the logic, not the reference: offset and gain are not
measured, since no on-chip level is accurate enough.

Sequence (rtl/sar_logic.sv; checked by the logic bench,
tests/logic/tb_sar_logic.sv, and the d_cosim smoke deck):

| when | what happens |
|---|---|
| first r(0) with test = 1 | the test starts: RNG is registered and held for the whole test; the bias (ip/testbias.spice) and both ramps (ip/rampgen.spice) are enabled and held in reset, each output at its start level: P at VCM - 0.2625 V, N at VCM + 0.2625 V |
| 3 conversions later (48 cycles, 12 us) | the ramps are released at r(0); each closes its test switch onto its pin 1.86 us after its release (selftest deck, tt), and P rises while N falls |
| while test = 1 | the converter converts continuously; RNG changes are ignored; a change of test undone before the next r(0) is not seen |
| first r(0) with test = 0 | the test switches open and the bias and ramps power down; that conversion is a normal one (its track starts at f(0), 125 ns after the switches open) in the range RNG gives there, and valid; the conversion in which test fell finishes as a test conversion |
| rst_n low | the hold state, the self-test off at once; after release with test = 1 the test starts anew |

In self-test the tester's source on vinp and vinn must be off (high
impedance): the ramps drive the pins through their test switches. VREF, VCM
and the clock are as in normal operation. The low range's ramps are meant to
cover every code with 5 % over-range (each side starting at VCM -+ 0.2625 V);
in the full range the same ramps cover the central codes, about 243 to 781.
As simulated, a ramp's start level stops short near the ends: the selftest
deck's ramps, preset to +-0.2507 V a side, started at +-0.2478 V (tt, CI run
of 5484c98), so codes 0-3 and 1020-1023 are not yet reached (open in
signoff/pending, rampgen_start_span).

Figures (schematic blocks; the converter's array extracted):

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| ramp current, P / N side | 4.667 / 4.586 pA | 4.386 / 4.821 pA | 5.162 / 4.837 pA | testbias bench |
| C_R, from the integrator's transfer | 10.07 pF | 11.05 pF | 9.11 pF | rampgen bench |
| samples a code, low range (row: at least 170) | 265.7 | 293.1 | 222.3 | rampgen bench |
| one low-range ramp (1075 codes) | 1.14 s | 1.26 s | 0.96 s | rampgen bench |
| the loop's phase margin, worst of its loads (row: at least 60 deg) | 67.3 deg | 69.4 deg | 63.7 deg | rampgen bench |
| slope over each eighth of the span against the mean, with the kicks (row: at most 0.1 %) | 0.0023 % | 0.0032 % | 0.0068 % | rampgen bench |
| track-start kick's differential error at the sampling instant (row: at most 0.05 LSB) | 0.0144 LSB | 0.0126 LSB | 0.0024 LSB | rampgen bench |
| an open test switch's load on its pin (row: at most 50 fF) | 10.1 fF | 10.3 fF | 10.1 fF | rampgen bench |
| both ramps off (row: at most 20 nW) | 0.11 nW | 0.013 nW | 6.0 nW | rampgen bench |
| leakage from an input pin into its open test switch, pin over 0..VDD | 0.44 nA | 0.004 nA | 36.5 nA | rampgen bench |
| the ramp currents' change with VDD, P / N | -5.7 / -1.5 ppm/mV | -4.2 / +1.9 ppm/mV | -8.7 / +4.2 ppm/mV | testbias bench |
| vg; start levels' error, P / N | 0.2016 V; -3.4 / +0.1 mV | 0.2034 V; -3.2 / +0.04 mV | 0.1991 V; -3.6 / +0.4 mV | testbias bench |
| bias start-up, to within 10 % (row: at most 10 us) | 4.29 us | 6.14 us | 3.10 us | testbias bench |
| bias off (row: at most 20 nW) | 0.31 nW | 0.13 nW | 6.50 nW | testbias bench |
| every code against the ramps' sampled differential (row: at most 1 LSB) | 0.093 LSB | | | selftest bench, 8 runs, both ranges (codes 4/5, 511/512, 1018/1019 low; 511/512 full), CI run of bf39c17 |

The rampgen bench's figures: the CI run of bf39c17 (schematic ramps and
bias, the array extracted; about 2.5-4.2 core-minutes a corner), the same as
`signoff sim signoff/nakvel.toml rampgen --corner C` at each corner gave
before it. In normal operation
each open test switch leaks from its input pin into the ramp's tied output,
up to 36.5 nA at ff_hot, a current that follows the input (not mended:
signoff/pending, rampgen_off_pin_leak). A ramp
draws about 44 uA (its opamp's stages, ip/rampgen.spice) and the bias about 6 uA
(plain ngspice operating point, tt) from VDD while the test runs; off,
both ramps and the bias are in the power row (section 6).
