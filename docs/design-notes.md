# Nakvel design notes

Each design failure met on the way: what failed, the cause, the fix. Figures
name their run (bench, corner, netlist). "Schematic" means the hand-written
netlists of ip/ with estimated wire loads; nothing is drawn yet.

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
  let both samples through. **Fix:** `abstol=1e-13` in [spice] options, a
  stricter tolerance (no element added to the circuit). Both samples then
  gave figures (plain ngspice on signoff's run decks of those samples).
