# Nakvel design notes

Each design failure met on the way: what failed, the cause, the fix. Figures
name their run (bench, corner, netlist). "Schematic" means the hand-written
netlists of ip/ with estimated wire loads; "extracted array" means the drawn
array of layout/cdac_array.py, extracted, beside those schematics.

## The end codes at ff_hot (ip/refmid.spice)

- **Failed:** the convert bench at ff_hot read the centres of codes 1 and 1022
  as 0 and 1023 in both ranges (1 LSB; convert, ff_hot, schematic, CI of
  87c01c3). **Cause, the chain:** the VMID divider drew 3.6 uA at ff_hot
  through the bench's 100 ohm VREF source, so the VREF pin sat at 0.49964 V;
  the steps are binary to 0.03 %, so the whole transfer was expanded by
  0.08 %, and at the centre of code 1 (511 LSB from the middle) the last
  decision saw -0.14 LSB in place of -0.5 LSB; a state-dependent offset of
  the comparator toward the previous decisions (below) did the rest. The
  divider was also 1.26 of the 2.40 uW at tt. **Fix:** two 400 kohm rhigh
  halves (0.63 uA at tt, a 0.06 mV drop); VMID stays at 0.2500 V at the
  operating point (convert, tt). After: every judged conversion exact at tt,
  ss_cold and ff_hot, and power 1.60 uW at tt (convert, extracted array,
  default abstol, the comparator of before its fix below).

## Top-plate switch (ip/topswitch.spice)

- **Failed:** a PMOS top switch with its n-well at VDD, as first planned
  (R4), was 66 kohm for W = 20 um at ss_cold (VCM 0.54 V), three times the
  Ron*Ctot <= 20 ns budget allows. **Cause:** the body effect: the well
  0.54 V above the source raises |Vt| to about the gate drive. **Fix:** the
  switches' well is tied to VCM (their source side): 16 um / 0.2 um in two
  fingers is 2.4 kohm at ss_cold. The plate side can forward-bias the well by
  at most 0.05-0.1 V (plate maximum 0.71 V), which conducts nothing; off, the
  gate is 0.54-0.66 V above the source and the channel does not leak; the
  drain junction leaks about 0.1 nA at ff_hot (budget 0.2 nA), hence the
  shared middle diffusion. (Device runs: plain ngspice, ss and ff models,
  0 C and 85 C, one transistor.)
- The block carries the VCM decoupling capacitor (10 pF), since refmid has no
  VCM port.

## Bottom-plate driver (ip/refdrv.spice)

- **Failed:** the first driver made break-before-make with cross-coupled NOR
  gates (26 transistors); with 20 drivers, 520 of the converter's 660
  transistors, the convert bench ran at about 3 us of simulated time a minute
  at tt. **Cause:** PSP model evaluation dominates and scales with the
  device count. **Fix:** two inverters a request, the second skewed (1 um NMOS
  pull-down, 0.3 um / 0.4 um PMOS pull-up): each switch turns off in a
  fraction of a nanosecond and on in 1-3 ns, so the hand-over from VMID to
  VREF or VREFN on one logic edge still breaks before it makes, with 15
  transistors a driver. 5.3 us of the convert bench: 81 s before, 46 s after
  (plain ngspice on the signoff run deck, tt).
- All three switches are NMOS: while its group tracks, a bottom plate follows
  the input up to 1.16 V, which rules out a PMOS with its well at VREF, and a
  PMOS with its well at VDD is nearly off at 0.5 V at ss_cold.

## Sampling switch (ip/bootswitch.spice)

- **Failed:** Cboot's bottom plate dipped to -0.30 V at track start, putting
  1.5 V on mx2, mx3 and ms1 (tt). **Cause:** the rising gate draws charge
  through Cboot while the bottom plate floats, before ms1 conducts. **Fix:**
  an NMOS gated by the (unboosted) clock ties the bottom plate to vin, 0.7 um;
  at 1 um the top plate overshot instead (1.44 V on mpchg and ms2, ff_hot).
- **Failed:** the gate-discharge cascode saw 1.67 V at track end (tt).
  **Cause:** the lower NMOS pulled the middle node down while the gate was
  still boosted. **Fix:** the lower pair conducts only when ckb and a delayed
  clock are both high, and the bottom-plate NMOS and the cascode are 2 um, so
  the boosted level falls with Cboot first.
- **Failed:** the delay inverter's output was kicked 0.5 V beyond the rails
  (1.71 V of stress, tt). **Cause:** long-channel devices on a node of about
  1 fF couple the clock edges through. **Fix:** a 0.15/0.5 um PMOS, a
  0.15/0.25 um NMOS and a 24 fF MIM on that node.
- **Failed:** the LSB half's gate drive fell 9.7 % over the input range at
  ss_cold with a 16 x 16 um Cboot, once the extra junctions were added.
  **Fix:** 20 x 20 um Cboot (0.6 pF): 6.2 % (budget 10 %).
- **Failed:** the thd bench's stress maxima were lost between its two runs.
  **Cause:** vectors die with their plot (as in the offset bench). **Fix:**
  control variables.
- Largest stress at ff_hot 1.421 V (limit 1.45), on the discharge pair's upper
  NMOS: the node between the pair dips about 0.1 V below vss when the delayed
  clock falls (thd, ff_hot, schematic).

## Comparator (ip/preamp.spice, ip/latch.spice)

- **Failed:** 16 wrong decisions at +-0.25 mV (comparator bench, tt).
  **Cause:** hysteresis: NAND SR gates sat directly on the latch's internal
  nodes, and their load depended on the held state. **Fix:** an inverter on
  each node, then an SR latch of NOR gates.
- **Failed:** 0.76 pJ a decision. **Cause:** after the decision the preamp
  outputs ran on to vdd, because the tail node follows them up once the pair
  cuts off. **Fix:** a detector that opens the tail when either output passes
  about 0.5 V; a first static version drew about 4 uA of crowbar current and
  was replaced by a precharged dynamic node.
- **Failed:** preamp gain only 5.5 at tt. **Cause:** the latch fired at about
  0.26 V of preamp output, since the kit's long NMOS has a threshold of only
  about 0.3 V. **Fix:** the latch's inputs are stacks of six short,
  higher-threshold NMOS, which also average their mismatch (about 6.2 mV
  sigma, budget 8).
- **Failed:** ss_cold too slow and ff_hot gain too low at once. **Cause:** the
  tail current spreads widely over corners; tying the pair's n-well to the
  tail let the tail's start-up couple into the outputs (ff_hot gain 6.7).
  **Fix:** well back at vdd, a higher firing level, a 46 fF load and a
  stronger current limiter: gain >= 9.2 everywhere, ss_cold resolves 0.25 mV
  in 47.7 ns (comparator bench, three corners, before the memory fix below).
- **Failed:** the convert bench read the centres of codes 256 and 767 as 255
  and 768 in both ranges (convert, tt, schematic). **Cause:** a memory in the
  latch: the inner nodes of its six-transistor input stacks were never reset;
  after a +-250 mV decision the winning stack's nodes sat 0.13-0.18 V below
  vss and the other's up to +0.1 V, so the next decision favoured the same
  side by more than 0.5 mV. **Fix:** minimum NMOS switches tie every inner
  stack node to vss while clk is low. The comparator bench gained a memory
  test (a +-250 mV decision, then an opposite residue of 0.5, 0.25, 0.1 and
  0.03 mV on floating 5 pF plates): 8 wrong decisions before, 0 after, with
  the bias left below 0.035 mV (comparator, tt).
- **Failed:** the kT/C check of the noise bench reads 1.39 (limit 0.9-1.1).
  **Cause:** the kit's sg13_lv_pmos model gives about 1.9 times the thermal
  noise power of a resistor at Vds = 0 (a lone PMOS switch on 5 pF at 85 C:
  43.3 uV against 31.4 uV for a resistor and 31.8 uV for an NMOS; also at
  L = 2 um). **Not fixed:** the PMOS top switch is kept for R4; the bench
  prints a plain-resistor reference (1.02) to show its integration is right,
  and noise_low uses the larger simulated value. The row stays in
  signoff/pending.
- Bench traps: `<`, `>` and `|` in `.control` are taken as redirections (use
  lt, gt, or); a `.save` line leaves `.noise` with no data; 1 GH fixture
  inductors gave "timestep too small" (10 mH now).
- **Failed:** the memory test's first version read kickback 0.235 LSB. **Cause:**
  the plates' far terminals were driven through 100 ohm, so the kick current
  moved them. **Fix:** 1 ohm.

- **Failed:** the preamp's pair was one 48 um PMOS finger. **Cause:** the
  kit's lv PMOS model loses its current for a finger wider than about 16 um
  (ss_cold, 0 C, Vsg 0.56 V, Vsd 0.76 V: 19 uA at 16 um, 3.7 uA at 24 um,
  0.52 uA at 32 um, 0.08 uA at 48 um; 32 um as 2, 4 or 8 fingers 38-45 uA; the
  NMOS model scales normally), so the pair had been sized on a broken region
  of the model. **Fix:** 40 um / 0.36 um in four 10 um fingers (the same
  14.4 um^2: offset estimate 0.82 mV), loads 46 -> 75 fF, limiter 0.35 um.
  resolve_ns at ss_cold 47.3 -> 32.3 ns, resolve_full_ns 96.9 -> 41.2 ns,
  kickback 0.098 -> 0.070 LSB (comparator bench, three corners, schematic).
- **Failed:** a state-dependent offset toward the previous decisions, the
  second link of the ff_hot end-code chain. **Cause:** as the preamp's
  outputs rise, the pair's gate-drain capacitance draws charge from the
  floating plates (about 1.3 uA a plate at ff_hot while it integrates, and a
  burst as the tail starts); it flows through the arrays into the drivers,
  and at codes 1 and 1022 one side's switched groups sit on the VREF switch
  and the other's on VREFN, whose resistances differ: the common-mode charge
  becomes a differential error. Half the threshold difference between the
  two mirrored driver states: +229 uV at ff_hot, +102 at tt, -97 at ss_cold
  (a fixture of both arrays, 20 drivers, refmid and the top switch, one
  decision searched by bisection). The comparator alone showed none (nine
  same-sign decisions, then an opposite residue: right within 0.02 LSB).
  Sizing the VREFN switch cannot balance it at every corner (3x: -64 uV at
  ff_hot, -210 uV at ss_cold). **Fix:** a 1/20 sense copy of the pair into an
  NMOS mirror that discharges a precharged node tied to both inputs by 16 fF
  each, drawing the charge back (common mode only): 8 / -15 / -32 uV at
  ff_hot / tt / ss_cold in the same fixture.
- **Failed:** neutralisation caps for the kickback (0.098 -> 0.004 LSB).
  **Cause:** they double the common-mode charge: the state-dependent offset
  went from 229 to 421 uV. **Fix:** dropped; the narrower pair brings the
  kickback down instead. A cascode on the pair (gate at vss) had no headroom
  at 0.25 V common mode (gain 8.9): not used.
- **Failed:** with the compensation, the noise bench stopped once at ff_hot
  ("timestep too small", node vdda). **Fix:** the compensation node carries
  its 5 fF wire estimate (a route of about 40 um).

## Benches

- **Failed:** the offset bench printed no figure. **Cause:** an ngspice
  control-language vector made after an analysis lives in that analysis's
  plot and is gone after the next `reset`/`tran`. **Fix:** every vector the
  search keeps is made before the first analysis (the const plot).
- **Failed:** one mismatch sample of the offset bench took 3.5 minutes (22
  transients, 20 drivers): 315 core-minutes for 30 samples at three corners,
  against a budget of 90. **Cause:** device count, as above. **Fix:** up to
  D9 the nine LSB-half groups always move together, so the bench ties their
  bottom plates per side and drives them with one refdrv of the half's total
  size: 1.0 minute a sample (signoff sim offset, tt, no mismatch).
- **Failed:** the convert bench read every code as empty. **Cause:** `>` inside
  `let` is an output redirection in ngspice's control language. **Fix:** `gt`;
  and a negative marker in `compose` merged with the number before it
  (1022 -1 read 1021): the marker is now 2000.
- The convert bench's `tran 1n` forced 1 ns steps over 90 us; `tran 5n`
  lets the edges' breakpoints set the fine steps.

## Logic and its co-simulation (rtl/, ip/sar_digital.spice)

- **Failed:** outputs wider than 32 bits came back wrong from d_cosim
  (output bit 39 read as bit 7). **Cause:** ngspice's Verilator shim reads
  output bit i as `1 << i` on an int. **Fix:** two output vectors of at most
  32 bits.
- **Failed:** Verilator reorders ports by storage size. **Fix:** the node list
  follows the generated order, and `make logic` fails if it changes.
- **Failed:** at the operating point the outputs showed tps = 0 and all
  mid = 0 (top and bottom plates floating). **Cause:** d_cosim holds every
  output at 0 until the model first runs. **Fix:** tps and mid leave the model
  inverted and are inverted back in the node list, so the all-zero start is
  the hold state; rst_n also gates the outputs directly, so the hold state
  holds before any flop has seen a reset edge.
- **Failed:** a falling edge between the release of RST_N and the first r(0)
  could have fired the f(15) actions (EOC with a garbage code). **Fix:** a
  run flag, set at the first r(0), gates every falling-edge action.
- Verilator's -Wall stopped the build on the unused cmp_p; Icarus 13's
  `$isunknown` flags a concatenation of nets as unknown: the bench checks
  bit by bit.
- vlnggen names its object after a `*.v` argument: with `.sv` sources it
  writes `.so`; the build runs it in a folder of its own and renames it.

## Simulator settings

- **Failed:** 2 of 30 mismatch samples of the offset bench at tt stopped with
  "Timestep too small ... trouble with node vdd" (sample 20 at 127 ns, as trk
  rises; sample 25 at 1.02 us, as cclk rises), so the offset rows had no
  figure. **Cause:** a numerical corner of gear integration at reltol 1e-4
  with the default abstol (1 pA); any of trap, gmin 1e-15 or abstol 1e-13
  let both samples through. **First fix:** `abstol=1e-13` in [spice]
  options, a stricter tolerance (no element added to the circuit).
- **Failed again:** with the latch's stack-reset switches, 14 of 90 samples
  of the offset bench (11 of them at ss_cold) stopped the same way during a
  decision (1.01-1.07 us) in the first whole signoff run. Trap integration,
  gmin 1e-15 and a 10 pF VDD decap each left some samples stopping;
  trtol 1, reltol 1e-5 or chgtol 1e-16 each let ss_cold sample 1 through,
  all with the same figures (0.3125 / 0.625 mV), and trtol 1 let six more of
  the failed samples through (plain ngspice on signoff's run decks of those
  samples). **Fix:** `trtol=1` beside abstol in [spice] options (the convert
  bench already ran at trtol 1, which XSPICE sets), and the offset bench
  repeats a transient that stops once at reltol 1e-5 before it gives up with
  an error; every repeat is noted in its log.

## The drawn array (layout/cdac_array.py)

- **Failed:** in the first cut, Metal4 group buses ran the full row with no
  shield: the extracted coupling to the top plate was 0.44 fF a unit for C8
  but 0.71 fF for C0 and CD (each full-length bus picked up about 0.27 fF
  through the gaps between plates). **Fix:** the buses moved to Metal3 under
  a Metal4 shield on vss: 0.49-0.53 fF a unit in every group (extracted,
  Magic, capacitance only).
- **Failed:** that cut put Via4 straight under the MIM, against Magic's MIM.i
  (KLayout's deck has no such rule). **Fix:** a tongue of each Metal5 plate
  carries the Via4 0.81 um away from its MIM.
- **Failed:** the TopMetal1 straps must stop 1.64 um short of the dummy ring's
  pads, so the units of the end rows (32 of C7's 128 and 32 of C8's 256) lost
  about 0.05 fF each: C7 read 1.8 fF low, nominal DNL -0.163 LSB at code 255,
  worst of 30 samples 0.335 LSB (array bench, tt, extracted). **Fix:** the
  ring's rows sit 1.1 um further out than the inner pitch, so the straps run
  past the end rows as far as between rows: nominal 0.042 LSB, worst of 30
  samples 0.186 LSB (array bench, tt, extracted).
- signoff's LVS refuses a C8 unit wired to C7 (merged area 1593.75 against
  1600 um^2, 0.39 %), although its help and the plan expected a 1 % match to
  pass it; the array's DNL row catches the same fault on its figure. Both are
  kept as faults.

## Simulator settings, with the units of the array

- **Failed:** once the array was written as units (the LVS schematic's
  `m = n`, then the extracted array's 1,224 separate cap_cmim), a 6 us piece
  of the convert bench at tt ran for more than 13 minutes instead of 46 s.
  **Cause:** the kit's cap_cmim carries a 55 mohm series resistor; 256 units
  in parallel put about 4,600 S on one node, and with abstol 1e-13 (set for
  the offset bench's numerical stops) the Newton iterations hardly converge.
  The old single-device groups (one 55 mohm resistor a group) were not hit.
  With the default abstol (1 pA) the same piece on the extracted array took
  61 s (6,203 timepoints, 1,226 rejected; the old group netlist: 46 s, 6,205
  and 1,271). Plain ngspice on signoff's run deck of convert at tt, the first
  6 us; klu or pivrel 1e-2 with abstol 1e-13 did not help.

## The full range's THD on the extracted array (benches/thd.sp, layout/cdac_array.py)

- **Failed:** thd_full read -96.4 / -78.1 / -100.7 dBc at tt / ss_cold /
  ff_hot (thd, extracted array, CI of 6647cb9; -78.06 at ss_cold again in the
  CI of 81f547e), against -110.33 dBc on the LVS schematic at ss_cold (the
  tree of 81f547e, `--schematic`) and -107.1 / about -105 / -104.3 dBc on the
  schematic groups before the array was drawn (CI of 87c01c3); the model's own
  held tone read -73.2 dBc at ss_cold. That bench held a sample every 1.5 us
  and recorded from the first sample on. **Cause:** VMID pumped during
  start-up, and recorded. In the full range's track C8's bus follows the
  input; at r(5) C8's driver returns it to VMID, and with it the charge of
  every capacitance the bus swings against a fixed node: its wiring to vss
  and its coupling into the LSB half's buses, which drivers of 1/2 to 1/256
  size hold at VMID. On the schematic that bus is a 10 fF estimate; the drawn
  array of ffa16ef gave it 823 fF to vss and 900 fF into the buses held at
  VMID (432 fF into b7, 381 fF into b6; extracted, Magic). Through the
  200 kohm rhigh divider of that tree (about 266 kohm at ss_cold) VMID climbed
  from 0.250 V to 0.289 / 0.307 / 0.314 / 0.316 V at the ends of the first
  four samples and sat at +67.3 mV with a ripple of 4.1 mV over the record
  (thd with its settling run printed, ss_cold, full range, the cells of ffa16ef,
  extracted array; see below). The old record began inside that climb: the
  FFT read the start-up as harmonics.
- **Fix:** the thd bench samples at the converter's own 4 us after 8
  settling samples and records 30 cycles in 64 samples as two coherent
  halves; the row thd_halves (at most 3 dB) fails a record that still settles.
  The divider is now rppd halves of 89 kohm (48.7 kohm at ss_cold, tau
  0.55 us; "VMID pumped off VREF/2 while converting"). The array draws C8's
  bus between vss tracks and vss collectors with Metal5 vss strips between
  rows: 160 fF into the buses held at VMID (79.6 fF into b7) and 1,362 fF to
  vss (array bench, extracted). The bus's total load moved little (1.9 to
  1.7 pF with the top plate and substrate), so the pump's charge is about the
  same; the divider's lower source took the pump from +67 mV to +3 mV.
- **Which change mattered** (thd, ss_cold, full range alone, plain ngspice
  on signoff's run deck with its cells swapped, extracted arrays): the new
  bench on every cell of ffa16ef (old array, old divider, old comparator and
  top switch) reads -102.42 dBc, halves 0.01 dB, where the old bench read
  -78.06: recorded in steady state, the old tree was not distorted. The new
  bench with ffa16ef's array and every other cell as now reads -96.11 dBc
  (halves 0.06 dB) against -96.20 with the new array: the coupling into the
  held buses adds no distortion in steady state. The old bench (1.5 us a
  sample, no settling run, the preamp's clock low) on the cells as now reads
  -116.26 dBc: with the rppd divider the start-up is over within the first
  sample.
- **Not steady:** with the preamp's clock held low (the bench as committed
  before the window below) the halves read -108.89 and -111.39 dBc, thd_halves
  2.50 dB, inside its 3 dB by little, thd_full -110.09 dBc (thd, tt, full range alone,
  plain ngspice on signoff's run deck, extracted array). **Cause:** the
  preamp's input is the top plates' load; with its clock low its tail floats
  and drifts by leakage (tau about 36 us at tt), so the record was not in
  steady state. **Fix:** as in the converter, the preamp runs a window each
  sample, r(1)..f(1), while the top switch holds both plates at VCM, so its
  state repeats: halves -94.11 and -94.22 dBc, thd_halves 0.11 dB, the held
  amplitude the same in both halves to 0.2 ppm (3.2 ppm with the clock low).
  **Cost:** thd_full -94.17 dBc at tt against -110.09: a third harmonic that
  the window brings (below).
- After (thd, both ranges side by side, signoff sim, one corner a run):

  | corner | netlist | thd_full | thd_low | thd_halves | VMID, full range | run |
  |---|---|---|---|---|---|---|
  | tt | extracted array | -94.17 | -94.05 | 0.11 | +2.27 mV, ripple 0.27 mV | 612 s |
  | tt | LVS schematic | -93.20 | -93.15 | 0.00 | -0.07 mV, ripple 0.02 mV | 587 s |
  | ss_cold | extracted array | -96.20 | -96.15 | 0.11 | +3.22 mV, ripple 0.33 mV | 674 s |
  | ss_cold | LVS schematic | -95.31 | -95.16 | 0.01 | +0.09 mV, ripple 0.04 mV | 532 s |
  | ff_hot | extracted array | -91.97 | -92.21 | 0.04 | +1.19 mV, ripple 0.09 mV | 624 s |
  | ff_hot | LVS schematic | -90.99 | stopped | (0.00 full) | -0.36 mV, ripple 0.005 mV | about 600 s |

  dBc, dB; VMID as its mean over the record less 0.25 V (VREF/2 of the
  source); run is the bench's wall time, its two ngspice runs side by side
  beside other runs on the machine (about 83,000 timepoints a range, the
  preamp's window included; no ngspice run passed 15 minutes).
  The extracted array reads within 1 dB of the LVS schematic at every corner.
  The model's held tone (one half of the record, the window included):
  held_thd_low_dbc -92.19, sndr_held_low_db 60.583 (model_held, ff_hot,
  extracted array; not run at tt or ss_cold).
- **Failed:** the LVS schematic's run at ff_hot stopped in the low range
  with "Timestep too small" at 244.5 us (node vcm#branch, the r(0) of
  sample 61, as tps rises); its full range ran to the end (thd --schematic,
  ff_hot). **Cause:** not found; the schematic's m = n groups are the
  numerically harder netlist ("Simulator settings, with the units of the
  array"). **Not fixed:** the sign-off's netlist, the extracted array, ran
  both ranges at every corner.
- **Observed, not acted on:** with the window every record carries a third
  harmonic of -92 to -96 dBc, the same in both ranges and on both netlists
  (tt: HD3 -94.2 dBc full, -94.1 low, HD5 -113 dBc, the rest below -120;
  extracted array), where the clock held low read HD3 -110.1 dBc. It is not
  made in the hold: read at r(6) - 20 ns, where the converter's first
  decision reads the held signal, 230 ns after r(5), the record reads
  -95.17 dBc (halves 0.13 dB; thd, tt, full range alone, plain ngspice on
  signoff's run deck with the read instant moved, extracted array) against
  -94.17 at r(16) - 20 ns. The likely cause, not isolated: the window leaves
  the pair's tail high and the pair conducting at the sampling instant, so its
  gate charge bends with the plates' voltage as they move at r(5); with the
  clock long low the tail has sunk and the pair is off. The preamp's inputs
  also take 4.2 / 11.5 / 25.4 pA at 0.35 / 0.60 / 0.85 V with the clock low
  (tt, an operating point of the preamp alone). In the converter the last
  window before a sample is the previous conversion's r(15), 1.25 us before
  r(4); not run with the bench's window there. The row (-70 dBc) is met
  with at least 21 dB to spare.

## Simulator settings, the step statistics (convert, offset, thd)

- **Failed:** with trtol 3 or 7 (also with chgtol 3e-15 or KLU) the latch's
  regeneration stopped convert at ss_cold and offset in 5 of 11 full-range
  steps of one ss_cold sample, while the array was m-fold groups. **Cause:**
  while the preamp integrates the steps grow to 2.5-13 ns; the latch fires
  inside one step. **Fix:** trtol 1 stays. Not run in CI yet: with the array
  as separate units (as extracted), convert at ngspice's trtol 7 (`set
  xtrtol=7`) passed all three corners with the same codes in 457-551 s (a test
  copy, signoff sim, schematic written as units); offset still needed 1-2
  repeats a sample at ss_cold there and would keep trtol 1.
- **Failed:** reltol 1e-3 read convert's VDD current 25 % high (9.25 us
  piece, tt). **Fix:** reltol stays 1e-4. thd at trtol 7 read the bootswitch's
  |Vgs| peak 7.6 mV low (1.3061 against 1.3137 V): thd stays at trtol 1.
- Shortening the offset transient bought 6-10 %: the edges, not the DC track,
  take the steps; the residue before the decision is unchanged to 0.1 uV.
  Thresholds of the first three samples identical at tt, ss_cold and ff_hot.
- Observed, not acted on: the latch's inner nodes p1/p2 rise to 1.33 V at
  ss_cold (VDD 1.08 V) while the preamp integrates (offset, ss_cold, sample 2,
  schematic); d_cosim prints "XSPICE time is behind vtime" once or twice a
  convert run, with the codes unaffected.

- **Failed:** offset at ss_cold, samples 3 and 13 of 90, "timestep too small
  ... trouble with node vdd" during a full-range decision (0.62-0.63 us; CI
  of 45f2a5f): the run is void although the deck's repeat at reltol 1e-5
  gave its figure. A single transient of sample 13 (vinp 0.5385, vinn
  0.5415 V, full range) stops alone in 6 s; swapping any MIM's terminals, a
  VDD decap, gminsteps 0 or chgtol 1e-16 let it through, and maxord 2 or
  itl4 50 did not: a chaotic numerical corner, not a circuit fault.
  **Fix:** the deck's maximum step 2 ns (was 25 ns), so the latch no longer
  fires inside one of the long steps of the preamp's integration: samples 13
  and 3 (the latter with the CI's cells) run through with no repeat and the
  same thresholds (-1.5625 / -3.125 mV and 0.1875 / 0.125 mV); 13 % more
  iterations in a passing transient (plain ngspice on signoff's run decks).

- **Failed** (mechanism and fix in "The stop at a decision: a Newton solve to NaN" below): the d_cosim decks stop with "timestep too small ...
  cause unrecorded" during a decision, 25-47 ns after cclk rises, where the
  latch fires: at trtol 3, convert's full-range deck at ss_cold at 32.5443 us
  and the model's full-range DC deck at ss_cold at 24.5443 us (CI of
  45f2a5f, with gate capacitors on the latch's SR stage), then the model's
  low-range DC deck at ss_cold at 29.0387 us (CI run of 1c38b84, stopped); at
  trtol 1, convert's full-range deck at ss_cold at 16.7973 us (CI run of
  2f4f550, stopped); with the maximum step held to 2 ns, convert's low-range
  deck at ss_cold at 13.0389 us (CI run of 322b68a, stopped); with the
  latch's 30 fF drain MIMs replaced by NMOS gate capacitors, the model's
  full-range DC deck at tt at 4.776 us (CI run of aecc33b). Each change moved
  the stop to another decision rather than removing it: that deck of 322b68a
  and the model's DC deck of 1c38b84 ran through their stopping points with
  NMOS gate capacitors or an ideal 30 fF in place of the MIMs (plain ngspice
  on the CI's decks and cells), and the next whole run stopped elsewhere.
  The offset bench, with no d_cosim, stopped the same way in two of 90
  samples at ss_cold ("trouble with node vdd") until its maximum step was
  held to 2 ns. The whole-converter runs of the earlier comparator (CI of
  81f547e) went through; the new comparator decides later at ss_cold
  (resolve 40 ns, was 32 ns) and its latch's drains carry 30 fF. Not found
  yet: which element's Newton step fails ("cause unrecorded" names none).
  In the model's DC deck of aecc33b at tt (stop at 4.776 us) the latch is
  regenerating when the step collapses (xn 0.93 V and falling about 2 V/ns,
  both cross-coupled nodes lifted to 1.25 V over VDD 1.2 V before it), while
  its outputs and the logic's inputs have not moved; tying the logic's unused
  cmp_p bridge to ground stopped it at the same instant, so the bridges are
  not the cause (plain ngspice on the CI's deck, 5.2 us).
  The state kept then: NMOS gate capacitors on p1/p2, trtol 3 and a 25 ns
  maximum step in the d_cosim decks, as before this search; the maximum step
  is now 500 ps in every deck where the latch regenerates (below).

## Noise referred to the input (benches/noise.sp)

- **Failed:** noise_low added the comparator's three parts at the top plates
  (preamp, load reset, latch over G) to the sampled kT/C referred to the
  input, so the comparator's share was read a factor a (0.935) low: 0.180 mV
  at tt, 85 C (noise, extracted array, last CI). **Cause:** the comparator
  sees a*k times the input; only the kT/C part was divided by a. **Fix:** the
  root sum of all four parts at the top plates, divided by a: 0.191 mV at tt,
  85 C (signoff sim noise, extracted array). The bench now prints the parts at
  the top plates (noise_cmp_top_mv, noise_ktc_top_mv), Ctot, the node's C and
  a, which the model takes.

## The model's short bench and its planted fault (model/bench.py --held)

- The planted circuit fault that must move a figure of the model wires the
  C7 segment's gate to the booster's clock input trklo in place of its boosted
  output glo (tests/faults/bootswitch_c7_gate.patch). In the full range trklo
  stays low and C7 sits at VMID, so thd_full cannot see it (S2); in the low
  range C7 samples through an NMOS with VDD on its gate. The low range's held
  tone then reads -50.3 dBc and the model's low-range SNDR 49.8 dB against
  59.6 dB (model_held, tt, extracted array, a patched copy). A first choice,
  the preamp tail's long device typed at the minimum length (l = 0.13u for
  0.8u), only moved the model's low-range SNDR with the noise deck's noise
  from 59.6 to 59.2 dB at tt and 57.8 dB at ff_hot (a patched copy, a
  noise-only bench since removed): the comparator's noise would have to reach
  about 0.41 mV at the input before SNDR falls under 56 dB.

## Code density with a deterministic phase (model/code_density.py)

- **Failed:** a record with random sampling phases and no converter error read
  INL -0.75 / +1.40 LSB and offset -0.31 LSB at 1.2 M samples
  (tests/test_code_density.py, its random-phase record). **Cause:** the
  cumulative counts scatter by sqrt(N p (1 - p)), about 0.77 LSB at mid-scale;
  the record count of "Full-Speed Testing of A/D Converters" (Doernberg, Lee
  and Hodges), section 2.3, secures DNL only. **Fix:** the model drives the
  test with a deterministic phase at an incommensurate f/fs (the golden
  section, (3 - sqrt 5)/2): INL and offset within +-0.005 LSB on an ideal
  quantizer.

## The logic's flow (flow/)

- **Failed:** a -combinational generated clock on cclk left it an
  unconstrained endpoint and its output delay found no path. **Cause:** the
  port became the clock's source. **Fix:** no generated clock; cclk is timed
  as an output against clk (flow/constraint.sdc).
- **Failed:** reset release to the outputs met a 5 ns budget by 0.84 ns and
  hold repair put three delay gates in series on rst_n. **Cause:** the
  same-edge hold checks carried the setup uncertainty, and release paths were
  timed though no output moves at release. **Fix:** a false path from rst_n to
  the outputs, uncertainty on setup only: hold +0.153 ns at the fast corner.
- **Failed:** the flow's KLayout deck counted 15 markers. **Cause:** global
  density rules (fill of active, gate poly, Metal1-5, TopMetal1-2) measured
  over the block's own 150 um die. **Fix:** printed apart as density_markers
  and left out of violations: the chip's fill around the macro meets them.
- OpenROAD's sta::max_fanout_violation_count crashes unless
  report_check_types -max_fanout ran first in the session; flow/run.sh runs it
  first.

## Bootswitch stress at the crossing ff, 1.32 V, 0 C (ip/bootswitch.spice)

- **Failed:** the largest |Vds| of the bootswitch read 1.462 V against its
  1.45 V budget at the crossing ff, 1.32 V, 0 C, fast passives (thd, make
  crossings, extracted array; doc/crossings.md). **Cause:** a probe of the
  bench's device list put it on XMDIS8 (and XMDISL), the upper device of the
  gate's discharge pair: in track both devices of the pair are off and their
  middle node d8 floats; ckd8's fall at track start couples it through XMDIT8
  to about -0.14 V, while XMPU8 holds m8 at VDD. Cold, nothing leaks it back.
  **Fix:** a minimum NMOS keeper (XMDK8, XMDKL) gated by the booster's clock
  holds the middle node at vss through track; in hold it is off and the pair
  discharges the gate as before. After: the largest |Vds| at that crossing,
  full range, 1.416 V (XMS2_8; thd, full range alone, a copy with the
  bench's probe, extracted array), thd_full -105.2 dBc (was -104.3).
  Rerun with the bench's full stress list (both ranges, the keepers added to
  it): |Vgs|, |Vgd|, |Vds| at most 1.430 / 1.389 / 1.430 V, thd_full -105.19
  and thd_low -112.19 dBc (thd, crossing ff_cold, extracted array).

## Step control of the d_cosim decks (benches/convert.sp, benches/model_dc.sp, both since replaced)

- **Failed:** convert at trtol 7 (`option trtol=7` with `set xtrtol=7` in its
  .control: with d_cosim's A devices ngspice keeps trtol 1 unless xtrtol is
  set and the options' trtol is above 1) stopped at ss_cold at 77.03 us with
  "Timestep too small" on the extracted array; tt and ff_hot passed with the
  same codes (signoff sim convert, one corner a run). **Cause:** not found;
  the same class of stop as the latch's regeneration with m-fold groups.
  **Fix:** trtol 3 in the two d_cosim decks alone: convert's 21 codes the same
  as at trtol 1 at tt, ss_cold and ff_hot, power 1.7614 / 1.5210 / 2.5331 uW
  against 1.7634 / 1.5239 / 2.5319 (the last CI), 273,157 iterations against
  358,879 at ss_cold; 833-863 s a run at tt and ff_hot with three runs side
  by side (signoff sim, extracted array).

## The offset search (benches/offset.sp)

- **Failed (cost):** 22 transients a sample, each after a reset and a full
  re-parse (about 0.6 s), a 9-step binary search over the whole span in each
  range. **Cause:** the search used neither the comparator's small offset nor
  that the full range's threshold is about the low range's doubled; the reset
  was only there to change the input. **Fix:** the inputs change with
  `alter`, one reset a range; the low range searches outwards from 0 on the
  old grid and halves the bracket, the full range starts from the low range's
  grid index: 11-12 transients, 40 s a sample against 78 s, the same
  thresholds at three samples at each of tt, ss_cold and ff_hot and
  offset_repeat_misses 0 (signoff sim offset --samples 3, extracted array).

## Observed: a new set of mismatch samples after the keepers

- offset_low's sigma read 1.043 / 1.261 mV at tt / ff_hot in the CI run of
  62d5a2e against 0.945 / 1.126 mV before (offset, 30 samples, extracted
  array). Sample 1 at tt moved from -0.4375 to -0.9375 mV with the same seed.
  **Cause:** the bootswitch's two keepers are new devices, so the seeded
  mismatch draws fall on other devices from there on: a new set of 30
  samples, not a changed circuit (the offset bench's search gave identical
  thresholds before and after its own change on one netlist). The spread of
  a 30-sample sigma estimate is about 13 %.

## The model's held tone on 32 samples (model/bench.py)

- The model bench spent about 880 s on each of its two held-tone runs under
  the CI's load (64 samples, 96.5 us; CI run of 62d5a2e), its largest part
  with the DC runs. The model takes only the harmonics 2..9 relative to the
  fundamental, so its copies of the thd deck hold 32 samples of 5 cycles
  (104.17 kHz), whose harmonics 2..9 still land on bins of their own: 170 s
  against 350 s for the low range alone (model_held, tt, extracted array),
  held harmonics -109.8 dBc against -110.5 and the short bench's SNDR 60.73
  dB either way. The thd bench's own record stays 64 samples of 11 cycles
  (thd_full -96.44 dBc at tt, unchanged).

## The top switch's kT/C noise (ip/topswitch.spice, row noise_ktc_check)

- **Failed:** noise_ktc_check read 1.378 at every corner with the lv PMOS top
  switches (noise, extracted array, CI of 81f547e). **Cause:** the kit's
  sg13_lv_pmos makes 1.90 x 4kT*gds at Vds = 0; sg13_lv_nmos 1.03 x. The
  sampled noise is what the model gives, so the figure is not wrong, but a
  switch whose noise is physical reads the known answer. Four attempts, each
  a lone switch on 5 pF at 85 C (`.noise`, integrated, over sqrt(kT/C)) unless
  named otherwise, against R4's budget of 0.2 nA a plate at ff_hot with the
  plate at 0 V and Ron*Ctot <= 20 ns at ss_cold:
  1. Another lv PMOS geometry: L 0.13, 0.2 and 1 um, W 16 and 32 um, the well
     at the source or at VDD: ratio 1.369-1.379. The excess does not follow
     the geometry or the body bias.
  2. A thick-oxide PMOS (sg13_hv_pmos, 8/0.4 um): ratio 1.003, but with its
     gate at 0 V and VCM at 0.54 V (ss, 0 C) 16 um conduct 666 kohm: its
     threshold is above VCM.
  3. A boosted lv NMOS: ratio 1.01; off with Vgs = 0 at ff_hot it leaks
     1.17 nA/um at L = 0.13 um and 6.7-9.3 nA/um at 0.3-1 um (the kit's
     halo makes the short device the tight one), so 0.2 nA allows 0.17 um,
     about 6 kohm with a 1.62 V gate at ss_cold (1.05 kohm*um): 30 ns on 5 pF.
  4. A thick-oxide NMOS (sg13_hv_nmos, 0.45 um) with its gate doubled to
     about 2*VDD: ratio 1.009 alone; 3.7 kohm*um at a 2.0 V gate (ss, 0 C),
     so 2.5 um give 1.5 kohm; off at ff_hot it leaks 26 pA with the plate at
     0 V (the PMOS's well junction leaked about 0.1 nA). **Adopted.** A
     transmission gate was not tried: with the lv PMOS at 1.9 x its NMOS must
     carry four fifths of the conductance for 1.1, which is attempt 3's
     leakage.
- The doubler: Cboot (0.39 pF) charged to VDD in hold, its bottom lifted to
  VDD while tps = 1; a NOR of tps and its delayed copy joins the gate to the
  doubled node only while it is doubled and discharges it only after it has
  fallen back, so no device meets a race between the two. Only sg13_hv
  devices (3.3 V oxide) see the doubled level (2.45 V at ff_hot); the lv
  inverters see VDD. A transient of the block alone (5 pF plates starting at
  0 and 0.7 V, tps 1 us of 4 us): the gate reaches 2.02 / 2.24 / 2.44 V at
  ss_cold / tt / ff_hot, the plates settle to 0.1 mV of VCM within 58 ns
  (tau about 7 ns), the gate falls 1.9 ns after tps.
- After: ktc_check_ratio 1.0006, noise_low 0.186 mV (was 0.191; noise, tt,
  85 C, extracted array).
- **Failed:** the first conversion out of reset read 529 for 700 at ff_hot
  (convert, ff_hot, extracted array, the doubler alone). **Cause:** reset
  holds tps = 1 from power-up, and the doubler's Cboot charges only while
  tps = 0: in the first conversion's track the gate sat at VDD - |Vt| of the
  charging PMOS and the plates were never joined to VCM. **Fix:** two 0.5 um
  lv PMOS keepers (gate not tps, well at VCM) hold the plates at VCM while
  tps = 1 whatever the doubler's state; once the doubler has run they carry a
  few % of the conductance. The noise bench's kT/C check holds the doubled
  gate at 0.93 x 2 VDD by a DC-only fixture (the transient's level): with
  1 um keepers ktc_check_ratio read 1.061 at tt and 1.081 at ff_hot, with
  0.5 um 1.049 at ff_hot (noise, extracted array). Off at ff_hot, plate at
  0 V: 31 pA. A hazard that stays: from a plate at 0 V and an uncharged
  doubler (a cold start) the keepers alone take 5.3 us at ss_cold to bring
  the plate within 0.25 mV of VCM, so the datasheet asks for reset held
  6 us after the supply is in range at power-up.

## The top switch's cold start (ip/topswitch.spice, rtl/sar_logic.sv, benches/offset.sp)

- **Failed:** the operating point with tps = 1 (gmin and source stepping),
  offset, ss_cold, sample 2 (offset_full 6.875 mV from the repeat). **Cause:**
  the kit's cap_cmim puts its 55 mohm series resistor on its first terminal;
  on the doubled node bp it left a two-node island joined to the rest only by
  pA paths. **Fix:** the doubler's MIM with its first terminal on the driven
  td (a standalone operating point of the block then converges).
- **Failed:** "timestep too small" in the latch's regeneration, offset,
  ss_cold, sample 3, one of 24 transients (the deck's repeat at reltol 1e-5
  passed, but the message stays in the run). **Cause:** the same 55 mohm, now
  on p1/p2 with the new 30 fF loads. **Fix:** XCP1/XCP2 with the series
  resistor on vss: the single transient (6 s alone) then runs to its end, and
  so does the whole sample.
- **Failed:** with the doubler and its keepers, the first conversion after
  reset read 698 for 700 (low) and 303 for 300 (full, its deck starting out
  of reset) at ss_cold (convert, ss_cold, extracted array), and the offset
  search read -11.8 to +3.2 mV over eight mismatch samples at ss_cold
  (offset, extracted array; sigma 1.26 mV worst at ff_hot before). **Cause:**
  after power-up (the operating point) the doubler has never run: Cboot
  charges only while tps = 0, so through the first track the switches' gate
  sat at 1.053 V (VDD less the charging PMOS's threshold) and only the 0.5 um
  keepers, barely on at ss_cold, held the plates: 2.3 mV apart at the
  sampling instant. The offset bench had a single falling edge of tps, so each
  of its transients sampled that way, and the keepers' mismatch set the
  offset. **Fix:** the first conversion after reset opens the top plates from
  r(0) to f(0) (flop first_q in rtl/sar_logic.sv; the logic bench checks it,
  the d_cosim smoke deck reads tps falling at 1250 ns, rising at 1375 ns and
  falling at 2250 ns): Cboot charges from the operating point in 42 ns at
  ss_cold, and the gate is doubled when tracking starts at f(0). The offset
  bench does the same before its track (tps low from 5 ns to ton = 130 ns).
  After: conversions 0 (low) and 10 (full, straight out of reset) exact, all
  21 codes exact, power 3.241 uW, VMID +15.2 / +16.8 mV (convert, ss_cold,
  extracted array); offset sigma 0.80 / 1.56 mV low / full, 0 repeat misses
  (offset, ss_cold, three samples, extracted array). The keepers stay: they
  hold the plates near VCM in reset before the first conversion.

## VMID pumped off VREF/2 while converting (ip/refmid.spice)

- **Failed:** VMID's mean sat +35.0 mV above VREF/2 over the low range's
  conversions 1-8 and +59.3 mV over the full range's 13-19 at tt (+37.0 and
  +59.4 mV at ss_cold; the convert bench's two parts on the tree of ffa16ef,
  extracted array), against +-25 mV (V2). **Cause:** at r(5) every bottom
  plate goes from the input to VMID, and VMID jumps about +68 mV (low range)
  on its 12 pF, then decays through the divider; in the full range the LSB
  half also sits on VMID under the top plates as they swing between the
  conversion and VCM (+47 mV at r(0), +31 mV at r(5)). The pump is not a
  fixed charge: from two divider values the mean fits a pull of about
  84 mV (low) and 122 mV (full) above VREF/2 through an equivalent 310 and
  230 kohm at tt, so the shift falls less than in proportion to the source.
- **Failed:** halves of 110 kohm rhigh (w = 1 um, l = 77.6 um; VMID source
  57 kohm at tt): +13.3 / +24.3 mV at tt, +14.9 / +26.4 mV at ss_cold
  (convert, extracted array), power 2.563 uW at tt. **Cause:** rhigh spreads
  -25 / +25 % in sheet and has tc1 -2300 ppm/K, so its source at ss_cold is
  1.33 times tt's and at ff_hot 0.66 times: a source low enough for about
  20 mV at ss_cold (53 kohm) draws 4.8 uA at ff_hot, whose drop in VREF's
  100 ohm source (0.48 mV) expands the transfer by 0.49 LSB at the end codes
  (the first failure of this file).
  **Fix:** rppd halves of 89 kohm (w = 0.5 um, l = 175 um): sheet +-10 %,
  tc1 170 ppm/K; VMID source 44.5 / 48.7 / 40.5 kohm and divider current
  2.81 / 2.56 / 3.09 uA at tt / ss_cold / ff_hot (op of the divider alone),
  0.31 mV drop at ff_hot (0.32 LSB at the end codes).
- After (convert, extracted array, signoff sim, one corner a run): VMID
  +10.79 / +19.75 mV (low / full) at tt, +10.41 / +18.66 mV at ss_cold,
  +11.35 / +20.25 mV at ff_hot; every judged code exact at the three corners
  (the end codes 1 and 1022 too); power 2.879 uW at tt (was 1.761), 2.587 at
  ss_cold, 3.640 at ff_hot.

## The whole converter's run time (benches/convert.py, since taken into benches/converter.py)

- **Profile** (convert, one run, the sequence of 90.8 us as one deck,
  extracted array, trtol 3): 758 s at tt and 769 s at ss_cold (signoff sim,
  a lightly loaded machine), 76,841 / 77,418 timepoints of which 17,600 /
  18,476 rejected, 269,986 / 273,113 iterations. The first 12 us at tt
  (plain ngspice on the run deck, `rusage everything`): 90.6 s of analysis,
  of which device loading 80.3 s (89 %), LU factor 4.9 s, solve 1.6 s,
  truncation 1.9 s. A decision cycle takes about 233 timepoints: about 40
  in the 1.2 ns after each clock edge (steps of 1-10 ps restarting at each
  breakpoint of the clock's and the bridges' 0.5 ns edges while the drivers'
  inverters switch), 40 through the latch's decision, 60 while the array
  settles after the falling edge, about 5 at the 25 ns maximum step. Half of
  all steps are under 100 ps. The cost is the PSP devices' evaluation at
  every iteration, not the matrix.
- **Tried, not taken** (the first 12 us at tt, against 9,649 timepoints,
  33,730 iterations, 92 s): KLU (`option klu`): the operating point failed
  (gmin and source stepping) and the transient operating point had not
  ended after 13 minutes; it could at best cut the 7 % the matrix takes.
  The bridges' output edges at 1 ns in place of 0.5 ns: 9,974 timepoints and
  35,624 iterations (+6 %). A maximum step of 100 ns: 9,514 and 33,400
  (-1 %).
- **Tried, not taken:** trtol 7 (with xtrtol 7) at ss_cold on the tree of
  ffa16ef no longer stops (the stop at 77.03 us was on an earlier tree):
  the 21 codes the same, 219,118 iterations (-20 %), 544 s of analysis, but
  power 1.5138 uW against 1.5204 at trtol 3 (-0.44 %, outside the 0.2 %
  the power row's figure is held to).
- **Fix:** the sequence runs as two decks side by side, one ngspice each,
  from a command bench (benches/convert.py, the same way as the model's
  block runs): benches/convert_low.sp, conversions 0-10 (45.3 us: out of
  reset, both ends and the major transitions, the over-range and the one
  after it, power over 1-8), and benches/convert_full.sp, conversions 10-21
  shifted 40 us earlier (50.8 us: conversion 10 again straight out of
  reset, RNG rising in 11's track, the full range, the reset cut in
  conversion 20, the stopped and restarted clock, 21). With the old divider
  (plain ngspice on the composed decks, extracted array): every code the
  same as the single deck's, all exact, at tt, ss_cold and ff_hot; power
  1.76141 / 1.52042 / 2.53306 uW at tt / ss_cold / ff_hot against 1.7614 /
  1.5204 / 2.5331; 345 and 356 s at tt (the single deck 758 s), 420 and
  495 s at ss_cold, 532 and 556 s at ff_hot, on a machine shared with other
  runs (the longer part sets the bench's wall time). With the new divider
  (signoff sim convert, both parts side by side): 582 s at tt, 466 s at
  ss_cold, 478 s at ff_hot, each beside four to six other ngspice runs; at
  tt the parts took 39,695 and 40,938 timepoints and 140,203 and 142,891
  iterations against the single deck's 76,841 and 269,986, so each part is
  about 53 % of the single run's work.
- The model's DC deck (benches/model_dc.sp) stays one run a range: 33.3 us,
  714-737 s under the CI's load, already under the limit, and the model
  bench's wall time is set by its six block runs four at a time.

## The latch's stress (ip/latch.spice, benches/comparator.sp)

- The comparator bench now takes, after each of its transients, the largest
  |V| between any two terminals (drain, gate, source, bulk) of every MOS of
  preamp and latch from the blocks' node voltages, and prints the largest
  over the whole run as cmp_stress_max_v with the device and pair on an echo
  line (row latch_stress, at most 1.45 V, every corner). The device list in
  the deck is the two subcircuits' MOS lines with their ports as wired there.
- **Failed:** 1.469 V across XM2A, drain to source, at ff_hot (the input
  stack's top segment; CM 0.43 V, 100 mV input; comparator, ff_hot,
  schematic blocks, the tree of ffa16ef with the bench's new check).
  **Cause:** the stacks' drains p1/p2 are precharged to VDD and float while
  the preamp integrates; the rising stack gates lift them through the
  gate-drain capacitance of a node with only a few fF of its own, until a
  junction clamps them (1.33 V at VDD 1.08 V at ss_cold, offset bench,
  sample 2). **Fix:** a cap_cmim of 30 fF from each drain to vss (XCP1,
  XCP2; NMOS gate capacitors of the same value since, see "Simulator
  settings, the step statistics"), which the noise change below needed anyway. After: 1.422 V at
  ff_hot (XMA4 of the SR stage, drain to source), 1.347 V at tt, 1.313 V at
  ss_cold (the preamp's detector XMD3, drain to source); p1/p2 stay within
  about 20 mV of VDD before the latch fires (comparator, three corners,
  schematic blocks).

- **Failed** at the crossing ff_cold (1.32 V, 0 C): latch_stress 1.466 V
  across XMA4, drain to source (comparator, crossings, schematic blocks);
  1.422 V at ff_hot, so the CI corners meet the row. **Cause:** the middle
  node na of the SR stage's PMOS stack floats at vdd once both of its PMOS
  are off, and their rising gates (outp, then sn) lift it 0.146 V above vdd
  while outn sits at 0. Three attempts, none kept:
  1. The set input's PMOS at the top of the stack: the failure moved to the
     repeated decision, 1.456 V (sn alone lifting the node; a single
     transient of the bench at ff_cold, cm 0.25 V, vd 0.1 V).
  2. A 0.5 x 0.5 um NMOS gate capacitor (about 4 fF) on na and nb: 1.373 V
     in that transient, 1.443 V over the whole bench at ff_cold (then the
     preamp's detector XMD3), 1.387 V at ff_hot. But the two d_cosim decks
     stopped with "timestep too small" at ss_cold in the full range, at a
     fixed instant (convert at 32.5443 us, the model's DC deck at 24.5443 us;
     CI of 45f2a5f), with a 0.6 um capacitor too; without the capacitors the
     same deck runs through (plain ngspice on the CI's deck and cells).
  3. A 1.6 um square MIM (series resistor on vss) in its place: 1.372 V in
     the transient, and the same stop at 24.5443 us.
  The stop goes away at trtol 1 in those decks (the same deck ran through),
  which costs about a quarter more iterations in the two longest runs of CI.
  Left open at the crossing ff_cold (signoff/pending, a finding at a
  crossing); a set-reset stage with no stacked node (cross-coupled inverters
  with ratioed set and reset pull-downs) is the way to mend it.

## Noise for SNDR with margin (ip/preamp.spice, ip/latch.spice)

The model read sndr_low 58.60 and sndr_full 58.72 dB at ff_hot with
noise_low 0.220 mV (preamp 0.147, latch 0.125, load reset 0.033, sampled
kT/C 0.060 mV at the top plates; noise, ff_hot, 85 C, extracted array).
About 59.5 dB needs the total input-referred noise near 0.156 mV once the
0.3 dB that mismatch and distortion take is counted. The preamp's
input-referred noise power goes as kT/(C_out G); G = (gm/Id) x the output
level at the decision. The latch's part, referred through G, goes down as
its input stacks integrate more charge onto their drains before the
cross-coupled pair turns.
Every decision keeps the same comparator; the power allows it (below).

- Attempt 1: 14 fF on each stack drain, the preamp's load 7 um -> 11 um
  square (C_out 103 -> 201 fF) and its tail 0.35 -> 0.7 um: noise_low 0.144
  mV, G 8.47 at ff_hot (noise, ff_hot, 85 C, extracted array); latch 0.058
  mV. G fell from 9.30: at twice the current the 40 um pair leaves weak
  inversion (G over the output level 19.1 -> 17.1 /V). Comparator at
  ff_hot: gain_low 8.47, kickback 0.044 LSB, stress 1.420 V; ss_cold:
  resolve 39.7 ns. Predicted SNDR about 59.7 dB: thin.
- Attempt 2 (rejected): the load 16 um square and the tail 1.4 um with the
  stacks at 2 um and 30 fF: noise_low 0.123 mV but G 7.38 at ff_hot; the pair
  at 56 um brought G to 7.90 (0.117 mV), a third series device in the
  detector 8.15 (0.118 mV). **Cause:** G is set by the pair's gm/Id at the
  current and by the level where the latch fires; the detector's trip level
  barely moves it. Under the gain row's limit or at its edge, so not kept.
- Kept: the pair 48 um (12 um fingers), its load 12 um square (C_out 244 fF
  at ff_hot) with the tail at 0.8 um; the latch's stack segments 2 um wide
  (their drains' charge doubled, latch sigma(dVt) 4.4 mV from 6.2) with 30 fF
  on each drain. noise_low 0.1298 / 0.1170 / 0.1074 mV at ff_hot / tt /
  ss_cold (85 C; at ff_hot preamp 0.094, latch 0.040, reset 0.024, kT/C
  0.060 mV at the top plates), G 8.41 at ff_hot (noise, three corners,
  extracted array). Comparator (schematic blocks): gain_low 11.50 / 8.41 /
  13.89, gain_full 12.70 / 8.95 / 16.50, resolve 24.1 / 16.3 / 40.0 ns,
  kickback 0.058 / 0.054 / 0.065 LSB, wrong decisions 0, energy 0.624 /
  0.697 / 0.617 pJ a decision at tt / ff_hot / ss_cold (the first design read
  0.382 pJ at ff_hot). offset at ff_hot, three samples: -0.81, 0.44, 1.81 mV
  low range against -1.06, 0.44, 2.56 before.
- The model with the kept design: sndr_low 59.90 dB and sndr_full 59.90 dB
  worst of 30 draws (58.60 and 58.72 before), dnl_low 0.137, dnl_full 0.135,
  inl_low 0.170, inl_full 0.175 LSB, agreement 0 LSB (model, ff_hot,
  extracted array). 60 dB is not reached: about 0.114 mV of total noise
  would be needed, the comparator's part at the top plates near 0.087 mV
  against 0.105 mV now. Left open: a larger load only for the last
  decisions (the logic's signal, each decision's own noise in the model),
  where an early decision's noise costs little.

## The stop at a decision: a Newton solve to NaN (benches/convert_low.sp, convert_full.sp, offset.sp)

- **Failed:** the whole-converter decks stopped with "timestep too small ...
  cause unrecorded" at one decision or another (the entries above, last the
  model's full-range DC deck at tt at 4.776 us in the CI run of aecc33b and
  again in that of 2183a34), so seven rows that were met (DNL, INL and SNDR of
  both ranges, agreement) had no figure at tt.
- **Cause**, read on that deck at tt in plain ngspice with every Newton
  iterate of the solution vector logged (the deck cut to 5.2 us stops at
  4.77629 us, the same each time): at the last accepted point (4776.290 ns)
  the latch regenerates (xn 0.93 V, xp 1.12 V). The step control then tries
  1018.7 ps and Newton diverges: xp -46.9 V and xn +39 V by iteration 3,
  topp 3.4e14 V by iteration 17, 1311 of 1579 unknowns NaN at iteration 18.
  ngspice 45 starts every retry from that failed vector, so all twelve
  retries, down to 2.5e-19 s, iterate on NaN; NaN fails the convergence test
  without naming a node ("cause unrecorded"; `set ngdebug` prints "node vdd
  is nan"). The kit's PSP103 and r3_cmc OSDI models have no limiting, so
  nothing bounds a Newton update across the onset of regeneration: at that
  decision 1497 ps and 946 ps converged only after swings to 1.8 V, 550 ps
  converged in 5 iterations, 1018.7 ps diverged. The stop falls wherever one
  step first straddles an onset, which is why every change above moved it.
  Ruled out there: the bridges and event-driven iteration (no event activity;
  the NaN is analog), nodes without capacitance, the stacks' inner nodes,
  gear order, abstol/vntol/chgtol; cshunt, rshunt, gmin and nodedamping bound
  no Newton update, and ngspice 45 holds itl4 at 100 or more.
- **Fix:** a maximum step of 500 ps, under the regeneration's time constant
  (some hundred ps), in every deck where the latch regenerates: convert_low
  and convert_full (25 ns before) and offset (2 ns before). The comparator
  and noise decks already step at 20-50 ps (their tstep, which ngspice takes
  as the maximum step when none is given); thd and model_held hold no latch.
- **Runs at the new step** (extracted array):
  - the model's full-range DC deck of 2183a34 (benches/model_dc.sp, rng 1,
    its last form before the converter bench replaced it), at tt with the
    maximum step at 500 ps: ran its 33.3 us through, all eight codes exact
    (1, 255, 256, 511, 512, 767, 768, 1022), VREF pin 0.499694 V, VCM
    0.600006 V, VMID 0.266451 V; 88,970 timepoints (6,971 rejected), 226,777
    iterations, 2027 s with about 19 ngspice on the 8 cores (plain ngspice on
    signoff's tt header and cells through model/blocks.py).
  - convert_low and convert_full in the converter bench at tt, ss_cold and
    ff_hot (signoff sim, the three corners at once, 12 decks and 2 other
    ngspice on 8 cores): all ran through, every code exact in both ranges;
    at tt 122,690 and 133,664 timepoints and 313,745 and 336,483 iterations
    (low and full) against 39,695 and 40,938 and 140,203 and 142,891 at 25 ns
    (3.1-3.3 times the timepoints, 2.2-2.4 times the iterations); 1,716-1,900
    CPU seconds a deck under that load.
  - the same in the CI of 66bbbfa (`.ci/run` on a clean clone, exit 0):
    every converter run at tt, ss_cold and ff_hot ran through with the same
    codes and figures as the signoff sim runs above, and the seven rows are
    met at every corner.
  - convert_low once more at half the step, 250 ps, at tt (plain ngspice on
    signoff's tt header and cells through model/blocks.py): the same eleven
    codes, all exact; power 3.49155 uW against 3.49000 at 500 ps (+0.04 %;
    3.487 at 25 ns), vmid_dev_low 15.7085 mV against 15.7077, the VREF pin
    0.499696 V, VCM 0.600000 V and VMID 0.265709 V against 0.499696, 0.600000
    and 0.265708 at 500 ps; 207,717 timepoints (8,682 rejected) and 481,746
    iterations, 1.69 and 1.54 times those at 500 ps.
  - offset, no mismatch sample, tt (plain ngspice on signoff's deck, 11
    transients): thresholds 0.0625 mV (low) and 0.125 mV (full) at both
    steps; a transient took 1,243 timepoints and 3,848 iterations at 2 ns and
    2,184 and 5,717 at 500 ps (1.49 times, 111 s against 164 s for the 11):
    at 500 ps the quiet track sets two thirds of the steps. In the CI of
    66bbbfa, 90 samples: offset_low sigma 1.038 / 0.983 / 1.137 mV at tt /
    ss_cold / ff_hot (at 2 ns in the CI of aecc33b 1.044 at tt and 1.137 at
    ff_hot; the samples' thresholds were not compared one by one),
    offset_full 2.057 / 1.939 / 2.283 mV (2.057 and 2.283 before),
    offset_repeat 0 misses, no repeat at reltol 1e-5 needed.
- **Figures before and after** (before: the CI of aecc33b at 25 ns; after:
  the converter bench at 500 ps, signoff sim, extracted array, tt / ss_cold /
  ff_hot): every code of both convert decks exact at every corner before and
  after; power 3.487 / 3.18869 / 4.32016 uW before, 3.49000 / 3.19189 /
  4.32028 after (+0.09 %, +0.10 %, +0.003 %: the step moves the VDD
  current's average by up to 0.1 %); vmid_dev low/full 15.71/17.53,
  15.21/16.77, 16.63/17.76 mV before and 15.71/17.52, 15.20/16.76,
  16.62/17.76 after; thd_full -94.17 / -96.20 / -91.97 dBc and thd_halves
  0.11 / 0.11 / 0.04 dB the same (the thd deck is unchanged).
- The model's rows move by what the converter bench changed in the model's
  inputs, not by the step: its levels now come from the convert decks'
  steady conversions (VMID averaged over conversions 13-19 of the full range,
  not over a DC deck of its own from reset) and its harmonics from the thd
  deck's 64 samples (30 cycles) rather than a copy cut to 32. Before (CI of
  aecc33b, ss_cold / ff_hot; tt had stopped) and after (tt / ss_cold /
  ff_hot): dnl_low 0.1615 / 0.1870 and 0.1743 / 0.1656 / 0.1759 LSB;
  dnl_full 0.1617 / 0.1753 and 0.1718 / 0.1628 / 0.1753; inl_low 0.2022 /
  0.2192 and 0.2066 / 0.2006 / 0.2189; inl_full 0.1810 / 0.2080 and 0.1954 /
  0.1894 / 0.2081; sndr_low 60.17 / 59.85 and 60.05 / 60.12 / 59.92 dB;
  sndr_full 60.13 / 59.93 and 60.03 / 60.14 / 59.93 dB; agreement 0 LSB
  throughout.

## The self-test's bias (ip/testbias.spice, benches/testbias.sp)

- Current drawn with en = 0: about 7.4 uA from VDD (about 9 uW) at tt (plain
  ngspice operating point, en = 0). Cause: with the VREF bias path opened at
  the diode's source, its gate floated up to VREF, which kept the core
  opamp's lv tail on against the pull-up on the PMOS gates. Fix: the bias
  diode, the opamp's tail and the cascode-bias NMOS share one source node,
  opened by one hv switch. Off power 0.31 nW at tt and 6.5 nW at ff_hot
  (testbias bench, schematic).
- The ramp current followed VDD: irp moved -28 ppm/mV at tt (plain ngspice
  operating point). Cause: the uncascoded main PMOS's channel-length
  modulation was corrected by the loop, but its stacked copies of lower
  conductance did not share it. Fix: the main PMOS and every copy feeding
  the ramp currents cascoded from a bias that follows VDD: -5.7 ppm/mV at tt
  and at most 8.7 ppm/mV at any corner (testbias bench), against the 250
  ppm/mV that would move the slope by 1/(4N) between two ramps (review U5).
- vstp 8.9 mV off at ss_cold (plain ngspice operating point). Cause: the hv
  NMOS diode's drain sat at 0.62 V against its copy's 0.29 V, and hv DIBL
  made the copy 3.3 % weak. Fix: an lv cascode with its gate at VREF holds the
  diode's drain at 0.21-0.33 V: -3.2 to -3.6 mV left (testbias bench).
- The pA outputs took tens of microseconds to start: with 12-unit series
  stacks irp read about 0 and was still 10 % off its final value 40 us after
  en at tt (testbias bench, first version). Cause: the stacks' inner
  junctions recharge through pA-biased units. Fix: one long device (no inner
  node) against units of L = 1 um, the last diodes at 100 nA so that their
  slew from 0 V is short: irp and irn within 10 % at 3.7 us at tt.
- The bench's off power read the VDD ramp: its window ended 5 us after the
  ramp, so the capacitors charging as VCM followed VDD read as 5.8 of 7.4 nW
  at tt. Fix: en rises 25 us after the 1 ms ramp and the window ends at en.
- The off state's operating point alone was false: at tt with en = 0 gmin
  and source stepping failed and the solution showed 26 nA flowing into VDD.
  Fix: the bench takes the off power from the transient.
- At ngspice's default abstol (1 pA) the VDD sweep of +-1 mV read the ramp
  current's sensitivity as -21,268 ppm/mV: the pA currents are below the
  solver's tolerance. Fix: the deck sets abstol 1e-15, vntol 1e-9, reltol
  1e-6 and gmin 1e-15.

## The self-test's sequence (rtl/sar_logic.sv, tests/cases/cosim_smoke.sp)

- The smoke deck's new edges (ten, trst) could pass while missing: a
  measure that finds no edge only printed an error and ngspice still exited
  0. Cause: a failed `meas` leaves its vector undefined and the control
  script carries on. Fix: each time is preset to -1 s before its measure,
  so a missing edge reads as off schedule and the deck exits 1 (shown by a
  copy of the deck with test held low: exit 1, test_edges = 0).

## The self-test's ramps off in normal operation (ip/rampgen.spice)

- With the ramps and the bias in the macro and off, the whole converter's
  operating point failed: the convert deck's transient op stopped with
  dynamic gmin, true gmin and source stepping failed and then "Transient op
  failed, timestep too small" (convert_low at tt, plain ngspice on the
  schematic ramps, 10 ns). Cause: off, the ramp's switches leave X, plate b,
  the T-switch's middle node, the output and the opamp's tail floating (X
  sees only fA). Fix: each is tied when en = 0 (hv NMOS to vss; X's tie is
  long, sees fixed terminals while the ramp runs, and so leaks a constant
  fA); the operating point then converges as before (dynamic gmin).
- The first ties drew 4.5 uA a side from VDD: the converter bench at tt read
  power_uw 14.23 (vdd 12.71 uW, vref 1.52 uW) against 3.49. Cause: the
  opamp's tail was tied to VDD while its pair's gates sat at vss (vg and X
  off), so the pair conducted into the tied first-stage output. Fix: the
  tail is tied to vss like the gates: 54 pA from VDD for both ramps off
  (plain ngspice operating point, tt). The converter bench of the CI run
  gives the power row with it.
- The selftest deck's operating point with the ramps enabled failed the same
  way, and a ramp alone in reset needed source stepping. Fix (deck): the
  deck starts in normal operation (bias and ramps off), enables them at
  10 ns and holds the ramps in reset until 3.5 us, as the self-test does.

## The ramp's start level near the span's ends (ip/rampgen.spice, benches/selftest.sp)

- Open. The selftest deck presets each ramp's start level through its reset
  (C_R charged to vst - vg, vst from the deck's own sources). At the code
  centres (+-0.2498 V a side for codes 0 and 1023) the ramps started at
  +-0.2488 V (signoff sim at tt, a first cut: codes 2/3 and 1020/1021);
  presets set 0.402 % wider to land on codes 0/1 and 1022/1023 (+-0.2507 V)
  started at +-0.2478 V instead (CI run of 5484c98, tt: codes 4/5 and
  1018/1019). The start level stops short near the ends rather than by a
  fixed gain, so the low range's 5 % over-range (the ramps start at VCM -+
  0.2625 V) is not shown, and codes 0-3 and 1020-1023 are not reached. The
  cause (the reset follower, the release sequence or the output stage near
  0.35 / 0.85 V) is not found yet; signoff/pending, rampgen_start_span.

## The ramp generator's own bench (ip/rampgen.spice, benches/rampgen.py)

- The track-start kick missed its row at ss_cold: kick_lsb 0.124 LSB
  (row: at most 0.05), the low range at mid-span, 1.95 and 2.07 mV left on
  the pins at the sampling instant (rampgen bench, ss_cold, schematic, test
  switch 2/4 um). Cause: at VCM = 0.54 V on a 1.08 V supply, slow and cold,
  both devices of the test switch sit near threshold: 22.6 kohm at mid-range
  (a .dc of the switch alone at ss_cold) against the array's 5 pF. Fix: the
  switch at 4/8 um, 9.0 kohm at most: 0.0126 LSB at ss_cold, the worst now at
  the span's ends. Its cost: the pin's load 5.2 -> 10.3 fF and the open
  switch's leakage from the pin doubled (signoff/pending,
  rampgen_off_pin_leak).
- The kick's charge on C_R read a figure of the fixture: with the planted
  fault (the T-switch's shunt XS3 left out) the slope spread read 0.094 % at
  ff_hot, from 5e-19 C left on C_R a conversion, against 1e-21 C without it.
  Cause: the table of the current into X against v(X) (rampgen_ix) was taken
  with the outputs left to rail; with m floating that current follows the
  output, and the table stepped by 1.8 pA where the outputs flipped (X = vg),
  a step the kick's overshoot of X (to 0.1991 V) reached. Fix: the table is
  taken once for each kick's levels, each output held by a source at its
  level: the fault then reads 0.0108 % there, and the design without it reads
  the same as before (0.0068 %).
- The off deck's figure ppin read "ppin = 1Note: Starting dynamic gmin
  stepping" (rampgen bench, tt, with the fault), and the bench stopped. Cause:
  ngspice's stderr went into run.log beside its buffered stdout, and a note
  landed inside the figure's line. Fix: the bench's decks write stderr to
  run.err (model/blocks.py, option errlog), and the bench reads both for
  errors and failed measures.
- With the fault, the slope deck at ss_cold lost its operating point at
  point after point of its sweep (gmin and source stepping failed, then the
  transient op, over 14 minutes before it was stopped). Fix (bench): a deck
  is stopped, and fails, once more than three of its operating points have
  fallen back to ngspice's transient op (model/blocks.py, max_fallbacks):
  without the fault no deck takes more than one at tt, ss_cold and ff_hot, so
  a fault's rerun at a corner ends after its fourth such point, as a failed
  run; a count and not a time, so a slower machine stops at the same point.
- Open: the planted fault fault_ramp_tswitch is not caught. With XS3 left
  out the middle node m settles 15-48 mV above X (the slope deck at ff_hot:
  m 0.21-0.24 V with the output at 0.34-1.0 V), since XS1's leak from the
  output falls off as m rises above its gate at 0 V; XS2, thick-oxide and
  2 um long with its gate 0.2 V below X, then leaks fA: the current into X
  moves by 1.7 fA at the span's bottom to 3.0 fA at its top (0.024 % of the
  ramp current a side), and the differential cancels its linear part (P at
  level j and N at the mirrored level lose about 4.7 fA between them at every
  level). slope_spread reads 0.0024 % at tt (0.0023 % without the fault) and
  0.0108 % at ff_hot (0.0068 %); at ss_cold the slope deck stopped at its CPU
  limit with no figure (rampgen bench on a copy with the patch, schematic).
  XS3 is a second guard behind XS2's thick, long channel at these corners;
  a listed miss in signoff/pending.

## CI's run time past its 7200 s (signoff/nakvel.toml, benches/thd.sp, ip/rampgen.spice)

- **Failed:** `.ci/run` on a clean clone of 4b8a4b8 took 8673 s on 8 cores
  (the same checks at 5484c98: 7051 s), past the 7200 s that CI is given.
- **Cause 1:** the planted faults rerun their rows after every bench, each
  fault's corners one after the other: fault_circuit_model's three model_held
  runs took 06:46-07:31 and fault_circuit_pair_width_gain's three comparator
  runs 06:46-07:14 (CI of 4b8a4b8), 2733 s in which at most five ngspice ran
  on the 8 cores.
- **Fix 1:** each of the two faults fails a row of its own at the typical
  corner alone (model_held_sndr_low_tt, comparator_gain_low_tt), where both
  were caught before as well (48.55 dB against at least 56, 7.08 V/V against
  at least 8; CI of 4b8a4b8); model_held_sndr_low and comparator_gain_low
  keep every corner.
- **Cause 2:** since the self-test went into the macro, the thd deck (the
  converter bench's thd_low and thd_full, and model_held's held tone) carried
  both ramps and the bias, off, on its pins: 210 devices that are evaluated at
  every iteration like the rest. The held deck cut to 12.5 us at tt (plain
  ngspice, one thread): 54.2 s of device loading with them, 33.7 s without,
  at the same 3,756 / 3,742 timepoints and 12,502 / 12,022 iterations.
- **Fix 2:** the test switch is a subcircuit of its own (rampgen_tswitch in
  ip/rampgen.spice), and the thd deck loads each pin with it, open, its far
  side at vss where the ramp's off tie holds it. The convert decks keep the
  whole macro. model_held at tt (signoff sim): its held deck 523 s of CPU
  time, held_thd_low_dbc -94.09 dBc and sndr_held_low_db 60.603 dB (CI of
  4b8a4b8: -94.00 dBc, 60.603 dB).
- **Tried, not taken:** trtol 3 on the cut held deck: 9,299 iterations
  against 12,502 but 62.8 s against 70.8 s of CPU time (-11 %), while the
  bootswitch's stress peaks the thd deck prints read lower at looser trtol.
  A maximum step of 500 ps only from just before the offset deck's decision
  on, by a source whose corners set a breakpoint every 1 ns: 4,188
  iterations against 6,088 a transient, but the largest step in the window
  was 0.516 ns, a pulse source left its later periods without breakpoints,
  and a written-out corner list in each deck would be the price of about a
  quarter of one bench's time.
- **Failed** (CI of bf39c17, signoff/cdac_array.toml): one of the two layout
  faults' builds stopped in 26 s with "No such file or directory:
  /tmp/ntap1_code_pre.py" from the kit's PCell library, and the fault counts
  as not caught. **Cause:** the library preprocesses its modules into TMPDIR
  under fixed names and deletes each after loading it, and signoff builds the
  two layout faults side by side, so one drawing deleted the file the other
  was loading (earlier runs happened to miss each other). **Fix:** `make
  layout` gives each drawing a TMPDIR of its own; signoff/cdac_array.toml on a
  clean clone then passed four runs out of four (faults 2 of 2).
- **Result:** the CI of bf39c17 took 7557 s (exit 2, from the race above),
  its last 27 minutes beside a second CI run; its spec check 6156 s, all 41
  rows met; alone, about 6780 s (doc/ci-times.md).
