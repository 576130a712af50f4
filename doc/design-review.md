# Nakvel: design review findings and what answers them

The plan's review (findings R1-R8) and a second reading of the plan (cases
S1-S3) were made by reading; this table names, for each, the test or run
that shows it handled, and its latest result. "tt" results are from
`signoff sim signoff/nakvel.toml BENCH --corner tt` on the schematic
netlists; results at the other corners come from the last whole
`signoff run` (CI). A row of signoff/pending is named where one is open.

| finding | what answers it | latest result |
|---|---|---|
| R1 array moved on the comparator's edge | rtl/sar_logic.sv moves cap k on the falling edge that latches its decision; tests/logic/tb_sar_logic.sv checks every cap move against the schedule (never while cclk is high); the convert bench converts the centres of codes 255/256, 511/512, 767/768 and both ends in both ranges | logic bench: 0 failures (Icarus); convert, tt: see README |
| R2 one booster for both ranges | ip/bootswitch.spice: two boosters a side (booster8 on trk, boosterLO on trklo); the thd bench prints the largest \|Vgs\|, \|Vgd\|, \|Vds\| of the bootswitch and the LSB-half gate level in the full range | bootswitch stress at ff_hot 1.41 / 1.39 / 1.42 V (limit 1.45); LSB-half gate 0.011 V in the full range (thd) |
| R3 the range never left the logic | RNG registered once at r(0), the only reader of the pin, driving trklo and the LSB half's mid; the logic bench toggles RNG in track and mid-conversion; convert's conversion 11 has RNG rising in its track and must convert in the low range | logic bench: 0 failures; convert, tt: see README |
| R4 top-switch leakage near 0 V | PMOS top switches with gate at VDD when off (well at VCM: see doc/design-notes.md); device run at ff_hot: 0.1 nA per plate at 0 V; convert converts codes 1 and 1022, then +0.525 V (5 % beyond full scale, plate below 0 V), then an in-range code that must be right | convert: codes 1 and 1022 right at tt and ss_cold; at ff_hot they read 0 and 1023 (1 LSB, within the row) in both ranges, +0.525 V and the code after it right at every corner (last CI) |
| R5 .noise and an integrating preamp | benches/noise.sp: preamp held at its mid-window point by a DC-only fixture, sinc^2-weighted; the parts printed; the kT/C part checked against sqrt(kT/C) from the netlist's capacitance | noise, tt/85 C: see README |
| R6 first conversion after reset | reset (asynchronous) is the hold state; convert judges the first conversion straight out of reset; the Icarus reset test checks every output defined (row logic_reset) | convert, tt: see README; logic_reset: 0 unknown outputs |
| R7 CI time | groups of n units as one cap_cmim with n units' area and perimeter (tests/test_cdac_groups.py: nominal within 0.01 %, sigma within 5 %, from the kit's formulas); offset search on the front end only; CI prints each bench's wall time; doc/ci-times.md keeps the last | test: passes; times: doc/ci-times.md |
| R8 offset budget | offset bench, 30 samples at every corner; the comparator bench prints the preamp's gain at both range common modes | offset sigma 0.99 / 2.00 mV at tt, worst 1.18 / 2.37 mV at ff_hot (low / full; limits 3 / 6); preamp gain >= 9.16 at every corner (last CI) |
| S1 the offset search could redraw the mismatch at each step, reading sigma low | the offset bench checks each sample against itself after its search: the inputs 4 search steps below and above the threshold found must decide 0 and 1; the project's row offset_repeat holds every sample to 0 misses at every corner | offset: 0 misses in all 90 samples (tt, ss_cold, ff_hot; last CI) |
| S2 no bench measured low-range sampling distortion, which sndr_low needs | the thd bench runs the held tone in both ranges and prints thd_low_dbc beside thd_full_dbc; the model (not built yet) is to take each range's harmonics from its own run | thd, tt: see README; model: signoff/pending |
| S3 a stopped clock froze the converter mid-conversion, not in the hold state | the rule: CLK may stop only while RST_N is low; reset acts without a clock (asynchronous) and is the hold state; reset is held >= 2 cycles after a restart. The convert bench cuts conversion 20 with RST_N, stops the clock for 3.1 us, restarts it, holds reset 3 cycles and judges conversion 21 | convert, tt: see README |
