Nakvel design review: cases and what answers them
=================================================

The plan's review (R1-R8), a second reading (S1-S3) and a third on the drawn
array and the model (T1-T3) were made by reading; a fourth, of the built
converter (V1-V3), read the benches' figures on the drawn array, and a fifth
(W1) read the whole-converter runs' stop to its mechanism, and a sixth read the plan of
the production self-test (U1-U5). One row a case: where it
lies, the failing case, its severity, the fix (or why none), the test or run
that covers it, and its latest result with the run that made it. Figures at
tt come from ``signoff sim signoff/nakvel.toml BENCH --corner tt``; figures at
every corner from the last whole ``signoff run`` (CI, ``.ci/run`` on a clean
clone). Netlists: "schematic" (ip/, estimated wire loads) or "extracted" (the
drawn array of layout/cdac_array.py). An open case names its row of
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 10 18 6 20 20 21

   * - Case
     - Where
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
     - Latest result
   * - R1
     - rtl/sar_logic.sv
     - tt, low range, VIND = +0.245 V: C8 moved on the edge that starts the integrating preamp; D8 reads the settling tail, code 768 for 762
     - serious
     - cap k moves on the falling edge that latches its decision; the comparator starts on the next rising edge
     - tests/logic/tb_sar_logic.sv checks every cap move against the schedule; the converter bench's convert decks convert the centres of codes beside 255/256, 511/512, 767/768 and both ends, both ranges, every corner
     - logic bench (Verilator and Icarus, tests/logic/logic_bench.sh): 0 failures of 376,909 checks; converter bench (convert decks, 500 ps step), CI of 66bbbfa: 0 LSB at tt, ss_cold and ff_hot, extracted array; at the five crossings (doc/crossings.md, the convert bench of 45f2a5f) 0 LSB
   * - R2
     - ip/bootswitch.spice
     - full range, ss_cold: one booster for both ranges shorts VIN to VMID through the LSB half, or loses the low range's boost
     - serious
     - two boosters a side (booster8 on trk, boosterlo on trklo); stress held to 1.45 V
     - converter bench (its thd decks): largest \|Vgs\|, \|Vgd\|, \|Vds\| of the bootswitch and the LSB-half gate level in the full range
     - converter bench (thd decks), CI of 66bbbfa, extracted array: largest \|Vgs\|, \|Vgd\|, \|Vds\| of the bootswitch 1.4248 / 1.3854 / 1.4248 V at ff_hot, LSB-half gate <= 0.0125 V in the full range at every corner; at the crossing ff_cold (1.32 V, 0 C) 1.430 V \|Vds\| after the keepers on the gate-discharge pairs (doc/crossings.md)
   * - R3
     - rtl/sar_logic.sv
     - RNG read raw or not at all: floating LSB-half plates, or VIN shorted to VMID when RNG toggles in track
     - serious
     - RNG registered once at r(0), the only reader of the pin, driving trklo and the LSB half's mid
     - logic bench toggles RNG in track and mid-conversion; convert's conversion 11 has RNG rising in its track
     - logic bench: 0 failures (row logic_bench, CI); the planted fault_logic (trklo from the raw pin) caught with 21,252 failures; convert's conversion 11 right at every corner and crossing
   * - R4
     - ip/topswitch.spice
     - ff_hot, low range, VIND = +-0.4995 V: an NMOS top switch leaks 20-50 nA with a plate near 0 V (1.4-3.4 LSB)
     - serious
     - thick-oxide (sg13_hv) NMOS switches with a gate doubled to about 2*VDD while on and at 0 V when off: 22 pA off at ff_hot for each 2.5 um switch (9 pA/um, against 1.2 nA/um for an lv NMOS), a resistor's kT/C noise (the kit's lv PMOS makes 1.9x); small lv PMOS keepers (well at VCM) hold the plates until the doubler has run once after reset (ip/topswitch.spice; doc/design-notes.md, "The top switch's kT/C noise")
     - converter bench (convert decks): codes 1 and 1022, +0.525 V (5 % beyond full scale) and an in-range code after it, every corner
     - converter bench (convert decks), CI of 66bbbfa: codes 1 and 1022 exact at every corner in both ranges, +0.525 V reads 1023 and the code after it 300, extracted array (they read 0 and 1023 at ff_hot with the lv NMOS; doc/design-notes.md, "The end codes at ff_hot")
   * - R5
     - benches/noise.sp
     - .noise of an integrating preamp has no operating point: NaN or a leakage figure
     - serious
     - preamp held at its mid-window point by a DC-only fixture, PSD weighted by the window's sinc^2; parts printed; an estimate
     - noise bench, every corner at 85 C; its kT/C part checked against sqrt(kT/C) (row noise_ktc_check)
     - noise_low 0.112 / 0.102 / 0.124 mV at tt / ss_cold / ff_hot, 85 C; ktc_check_ratio 1.036 / 1.022 / 1.049 (noise, extracted array, CI of 66bbbfa): met since the top switch is a thick-oxide NMOS with a doubled gate (doc/design-notes.md)
   * - R6
     - rtl/sar_logic.sv
     - the first conversion after reset or power-up is anything from 0 to 1023
     - serious
     - reset (asynchronous) is the hold state: segments open, plates at VMID and VCM, Cboot precharging
     - the convert decks judge the conversion straight out of reset; the logic bench asserts reset in each of the 32 half-cycles of a conversion and judges the next conversion; Icarus reset test (row logic_reset)
     - converter bench (convert decks), CI of 66bbbfa: conversion 0 (low range) and conversion 10 (convert_full's first) exact at every corner; logic bench 0 failures; logic_reset 0
   * - R7
     - benches, signoff/nakvel.toml
     - CI at 1.5-5 h
     - serious
     - mismatch drawn inside the model; offset search on the front end; CI prints each bench's time
     - tools/bench_times.py in .ci/run; doc/ci-times.md keeps the last
     - CI of 66bbbfa: 7097 s (118 min) wall on 8 cores, exit 0, about 800 core-minutes; each converter run 65 min (its decks 335 CPU-minutes in all), offset 5202 s wall for 90 samples; the 500 ps step in the latch's decks doubled their cost; doc/ci-times.md has the profile and the targets it misses (60 min, 400 core-minutes, 30 min a run)
   * - R8
     - ip/preamp.spice, ip/latch.spice
     - offset_low 2.4-3.2 mV against 3 mV with a small latch pair and G = 6-10
     - serious
     - preamp <= 1.2 mV, latch <= 8 mV, G >= 8
     - offset bench, 30 samples at every corner; comparator bench prints G at both range common modes
     - offset sigma 1.038 / 0.983 / 1.137 mV (low) and 2.057 / 1.939 / 2.283 mV (full) at tt / ss_cold / ff_hot (offset, 30 samples a corner, 500 ps step, extracted array, CI of 66bbbfa); comparator gain_low 11.51 / 14.10 / 8.40 at tt / ss_cold / ff_hot (comparator bench)
   * - S1
     - benches/offset.sp
     - a search whose comparator is drawn anew at each reset reads a 4 mV sigma as 2.7 mV
     - serious
     - each sample's search is checked against itself
     - row offset_repeat: inputs 4 steps below and above the threshold must decide 0 and 1, 30 samples, every corner
     - offset_repeat 0 misses in all 90 samples (CI of 66bbbfa)
   * - S2
     - benches/thd.sp, model
     - a weak LSB-half booster gives about -53 dBc in the low range while DC conversions pass; the model would borrow the full range's harmonics
     - serious
     - the thd bench runs the held tone in both ranges; each range's SNDR takes its own range's harmonics
     - thd bench prints thd_low_dbc beside thd_full_dbc; the converter bench runs the thd deck once a range and each range's SNDR in the model takes that range's harmonics 2-9 from it (model/bench.py); the short bench model_held (row model_held_sndr_low, every corner) and the planted fault fault_circuit_model on its typical-corner row model_held_sndr_low_tt: C7's segment gate on the unboosted trklo, a slip seen only in the low range
     - converter bench, CI of bf39c17, extracted array: thd_low_dbc -94.03 / -96.08 / -92.22 dBc at tt / ss_cold / ff_hot, sndr_low 59.92 dB worst (ff_hot); model_held_sndr_low 60.58 dB worst; fault_circuit_model caught on model_held_sndr_low_tt: 48.55 dB at tt (36.2 dB at ss_cold in the CI of 4b8a4b8, when it reran every corner)
   * - S3
     - rtl/sar_logic.sv
     - a clock stopped mid-conversion froze the converter outside the hold state
     - serious
     - CLK may stop only while RST_N is low; reset acts without a clock and is the hold state
     - convert_full cuts conversion 20 with RST_N, stops the clock 3.1 us, restarts and judges conversion 21
     - converter bench (convert_full), CI of 66bbbfa: conversion 21 exact at every corner; at every crossing with the convert bench of 45f2a5f (doc/crossings.md)
   * - T1
     - ip/cdac_array.spice and every instance
     - a vss port for the dummies breaks every bench at once (too few parameters); an m = n schematic run with samples gives C8 one draw; LVS passes a unit in the wrong large group
     - serious
     - vss is the last port of cdac_array, every instance passes it (same change); the LVS schematic is m = n units and never simulated with samples (benches use the extracted array, each unit its own instance); a miswired unit is caught by array_dnl
     - tests/test_cdac_groups.py (ports, units); the array bench counts separate units in the extracted netlist; fault_layout moves one C8 unit into C7
     - tests/test_cdac_groups.py passes; the array bench reads 256/128/64/32/16/8/4/2/1/1 separate units and 100 dummies (array_units 0); fault_layout caught: array_dnl 1.81-2.13 LSB over 30 samples (nominal 2.0), and LVS refuses it too (0.39 % area)
   * - T2
     - layout/cdac_array.py
     - a TopMetal1 top plate across a ring of dummies shorts top to vss or leaves an open
     - serious
     - top-plate straps on TopMetal1 over active units only, 1.64 um clear of dummy pads, joined on a bus over active units; the trunk leaves on TopMetal2
     - signoff/cdac_array.toml: KLayout DRC, netgen LVS; the array bench prints cp_ratio
     - signoff run signoff/cdac_array.toml: DRC 0 errors, LVS match, cp_ratio 0.025 at tt (extracted; Magic's wiring capacitance does not follow the cap corner), array_dnl 0.186 LSB worst of 30 samples at tt
   * - T3
     - benches, Makefile
     - with the array drawn and the model, CI over 45 min
     - serious
     - see doc/ci-times.md: the profile of the whole-converter run, cut at the cause; configurations side by side
     - .ci/run prints each bench's wall and core time
     - CI of 66bbbfa: 7097 s (118 min) on 8 cores, exit 0; the converter bench one run a corner (65 min each beside the offset samples); doc/ci-times.md
   * - T3, lesser
     - model/bench.py
     - model_agreement reads the 1 LSB of the ff_hot end codes unless their cause (a gain expansion of 0.1 % or more) is removed or modelled
     - lesser
     - the cause, the VREF pin's drop through its source, was cut (the VMID divider at 0.63 uA) and the model takes the pin's level from the convert decks' steady conversions, with the comparator's threshold from the offset deck and Cp from the netlist and the noise deck's AC
     - row model_agreement: the convert decks' eight centre conversions a range against the model's, noise off, every corner (converter bench)
     - model_agreement 0 LSB at tt, ss_cold and ff_hot (converter bench, CI of 66bbbfa): the model's code equals the convert decks' at all eight centre inputs a range; the VREF pin's drop the model carries is +0.29 to +0.34 LSB at the end codes
   * - V1
     - benches/thd.sp, layout/cdac_array.py, ip/refmid.spice
     - full range, ss_cold: thd_full -78.1 dBc on the extracted array against -110.3 dBc on the LVS schematic; a record that starts while VMID still settles reads the settling as distortion
     - lesser
     - the bench samples at the converter's 4 us after 8 settling samples, two coherent halves (row thd_halves); C8's bus between vss tracks (160 fF into the buses held at VMID, was 900 fF); VMID from rppd halves of 89 kohm (tau 0.55 us); the preamp runs a window each sample, so its state repeats
     - converter bench (its thd decks) at every corner on the extracted array, and the thd bench once on the LVS schematic (``--schematic``); rows thd_full and thd_halves
     - converter bench (thd decks), extracted array, CI of 66bbbfa: thd_full -94.17 / -96.20 / -91.97 dBc, thd_halves 0.11 / 0.11 / 0.04 dB at tt / ss_cold / ff_hot (as in the CI of aecc33b); LVS schematic (thd bench of aecc33b, signoff sim, one corner a run): thd_full -93.20 / -95.31 / -90.99 dBc; a third harmonic that comes with the bench's preamp window is open there
   * - V2
     - ip/refmid.spice, benches/convert_low.sp, convert_full.sp
     - full range, ss_cold: VMID pumped from 0.25 V to about 0.37 V while converting (the divider's 200 kohm source on 12 pF), against the +-25 mV budget
     - serious
     - rppd halves of 89 kohm (VMID source 41-49 kohm, sheet +-10 %, tc1 170 ppm/K; 2.6-3.1 uA, 0.31 mV drop in VREF's 100 ohm at ff_hot); the convert decks print VMID's mean deviation over steady conversions in each range
     - row vmid_dev (at most 25 mV), the converter bench at every corner; the model takes VREF, VMID and VCM from the same convert decks' steady conversions
     - converter bench (convert decks), extracted array, CI of 66bbbfa: vmid_dev 17.52 / 16.76 / 17.76 mV at tt / ss_cold / ff_hot (low / full range at ff_hot 16.62 / 17.76 mV); 12.7-22.6 mV at the five crossings (doc/crossings.md, convert bench of 45f2a5f); every code exact
   * - V3
     - ip/latch.spice, benches/comparator.sp
     - ss_cold: the latch's pair drains p1/p2 at 1.33 V with VDD 1.08 V, lifted through the stacks' gate-drain capacitance while they float; 1.469 V across XM2A at ff_hot
     - serious
     - 30 fF on each pair drain (p1/p2 within about 20 mV of VDD before the latch fires; an NMOS gate capacitor, since the MIM's series node stopped the simulator); the SR stage's stack node still lifts XMA4 to 1.466 V at the crossing ff_cold (three attempts in doc/design-notes.md; open, signoff/pending crossing_latch_stress_ff_cold)
     - row latch_stress (at most 1.45 V): the comparator bench takes the largest terminal-pair voltage of every MOS of preamp and latch over all its runs, every corner
     - comparator, schematic blocks, CI of 66bbbfa: latch_stress 1.347 / 1.313 / 1.422 V at tt / ss_cold / ff_hot; 1.466 V at the crossing ff_cold (doc/crossings.md, open)
   * - W1
     - benches/convert_low.sp, convert_full.sp, offset.sp (every deck where the latch regenerates)
     - tt, the model's full-range DC deck: "timestep too small ... cause unrecorded" at 4.776 us while the latch regenerates; earlier trees stopped convert and the model at ss_cold at other decisions and offset in two of 90 samples; seven met rows lost their figure at tt
     - serious
     - a maximum step of 500 ps, under the regeneration's time constant, in every deck where the latch regenerates (convert's two decks from 25 ns, offset from 2 ns; comparator and noise already step at 20-50 ps). Cause: a step of about 1 ns across the onset of regeneration sends one Newton solve to NaN (the kit's OSDI models have no limiting) and ngspice 45 retries every smaller step from that NaN vector (doc/design-notes.md, "The stop at a decision: a Newton solve to NaN")
     - the stopping deck at 500 ps; the converter bench (convert decks, every corner) in CI; convert_low once more at 250 ps; the crossings (make crossings), to be rerun with the self-test's blocks in place
     - the model's full-range DC deck of 2183a34 at tt, 500 ps: ran through, all eight codes exact (plain ngspice, extracted array); converter bench, signoff sim at tt, ss_cold and ff_hot: every deck ran through, every code exact, the seven rows met at every corner; convert_low at 250 ps at tt: the same codes, power +0.04 %
   * - U1
     - ip/rampgen.spice, ip/testbias.spice
     - ss_cold, low range, reset: with each output reset to its own virtual ground, P's sits at 0.2775 V and N's at 0.8025 V: 0.28 V of headroom for a PMOS pair on N, below an NMOS pair's floor on P
     - serious
     - one virtual-ground level vg = 0.4 VREF (about 0.2 V) on both sides, an hv PMOS input pair (its range reaches below 0 V), and a reset that charges C_R to vst - vg: the T-switch makes the opamp a follower at vg while C_R's plate b sits at vst, then b is switched onto the output, so each output starts at its own level
     - the rampgen bench at every corner (the loop holds X at vg with the output across the span: rows rampgen_phase_margin, rampgen_slope_spread); the selftest bench (the whole converter converting its ramps, tt)
     - selftest bench, extracted array, CI run of bf39c17 at tt: every code within 0.093 LSB of the ramps' sampled differential (8 runs, both ranges); but the ramps preset to +-0.2507 V a side started at +-0.2478 V, so the end runs read codes 4/5 and 1018/1019 and the low range's 5 % over-range is not reached (open: signoff/pending, rampgen_start_span); rampgen bench, schematic (array extracted), CI run of bf39c17 at tt / ss_cold / ff_hot: phase margin 67.3 / 69.4 / 63.7 deg, slope spread 0.0023 / 0.0032 / 0.0068 %
   * - U2
     - ip/testbias.spice, ip/rampgen.spice
     - every corner, 0.23 LSB rms of transition noise: 16 samples a code read DNL with sigma 0.126 LSB a code; a good part reads about 0.43 LSB and 3-8 % of good parts fail
     - serious
     - about 4.5 pA into C_R = 9.94 pF: n about 270 samples a code at tt, at least 170 at the fastest corner (sigma(DNL) <= 0.039 LSB); the test's length follows the corner
     - row rampgen_samples (at least 170), rampgen bench at every corner; the ramp currents from the testbias bench
     - testbias bench, schematic, tt / ss_cold / ff_hot: ramp currents 4.67 + 4.59 / 4.39 + 4.82 / 5.16 + 4.84 pA (P + N), 262 / 264 / 243 samples a code with C_R at its nominal 9.94 pF; rampgen bench, schematic, CI run of bf39c17 at tt / ss_cold / ff_hot: 265.7 / 293.1 / 222.3 samples a code (C_R 10.07 / 11.05 / 9.11 pF from the integrator's transfer)
   * - U3
     - rtl/sar_selftest.sv (not built yet)
     - full range, a ramp that covers the central codes only: n_total/1022 is about half the true n, and the first and last codes seen are partial
     - serious
     - the first and last codes seen are end codes, kept as registers and never counted; N counts the codes closed between them
     - the logic bench's self-test cases, with the statistics logic
     - open: the statistics logic is not built yet (signoff/pending, selftest_logic)
   * - U4
     - ip/testbias.spice, rtl/sar_selftest.sv (not built yet)
     - testbias not started, the test switch open or cmp_n stuck: no code closes, every register stays 0 and both DNL inequalities hold; a ramp stopping mid-span also passes
     - serious
     - tpass needs both end codes, the expected span of closed codes and n_total within the bench's spread (with the statistics logic); the bias starts by itself from VREF (no self-biased loop) within 10 us of enable
     - row testbias_startup (at most 10 us, VDD ramped in 1 us and in 1 ms), testbias bench at every corner; the logic bench's dead-ramp, stuck-code and stopped-ramp cases with the statistics logic
     - testbias bench, schematic, signoff sim at tt / ss_cold / ff_hot: startup 4.29 / 6.14 / 3.10 us; the tpass rules open (signoff/pending, selftest_logic)
   * - U5
     - ip/testbias.spice, ip/rampgen.spice, rtl/sar_selftest.sv (not built yet)
     - tt, low range, a perfect converter, VDD changed by 1 mV between the two ramps: a ramp current made from VDD moves the slope 0.09 % and the INL reads 0.95 LSB; a +-3 % slope budget bows the ramp by 7.7 LSB; the full range's track-start kick swaps sides at mid-scale
     - serious
     - the ramp currents from VREF through rppd (I0 = VREF/500 kohm, its copies cascoded from a bias that follows VDD); the slope over each eighth of the span within +-0.1 % of its mean, with the kicks of both ranges, on a row of its own; the INL flagged invalid unless the two ramps' totals agree within 1/(4N) (with the statistics logic)
     - testbias bench (the ramp currents' sensitivity to VDD, printed); row rampgen_slope_spread (at most 0.1 %), rampgen bench at every corner; the planted fault_ramp_tswitch (the T-switch's middle node floating) on that row
     - testbias bench, schematic, tt / ss_cold / ff_hot: the ramp currents move -5.7 / -4.2 / -8.7 ppm/mV (irp) and -1.5 / +1.9 / +4.2 ppm/mV (irn) of VDD, against 250 ppm/mV for 1/(4N); rampgen bench, schematic, CI run of bf39c17: slope spread 0.0023 / 0.0032 / 0.0068 % with the kicks of both ranges, the kick's error at the sampling instant 0.0144 / 0.0126 / 0.0024 LSB; fault_ramp_tswitch not caught (0.0024 % at tt, 0.0108 % at ff_hot, no figure at ss_cold: its slope deck stopped after its fourth operating point from ngspice's transient op; CI run of bf39c17 and a faults-only run of f93df91), a listed miss (signoff/pending; doc/design-notes.md)
