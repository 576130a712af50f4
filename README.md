# Nakvel

Nakvel is a 10-bit, 250 kS/s, fully differential SAR ADC macro on IHP SG13G2
(sg13_lv MOS, cap_cmim, rhigh) for a wearable health monitor. It has two
input ranges, +-0.5 V and +-1.0 V differential, chosen by the RNG pin and set
inside the converter by charge redistribution: the low range samples the
input on the whole 512-unit array of each side, the full range on its MSB
half (C8) alone while the other half's bottom plates sit at VMID, so the
redistributed charge scales the input by one half with no amplifier. Supply
1.08-1.32 V, 0-85 C, reference 0.5 V.

This release is the whole converter at three corners with one side's CDAC
array drawn: every block is a hand-written SPICE subcircuit in ip/, the
conversion logic is synthesisable SystemVerilog (rtl/) running inside the same
ngspice simulation through d_cosim (Verilator), the array is drawn by a short
klayout.db script (layout/cdac_array.py), checked by KLayout DRC and netgen LVS,
and its extracted netlist (612 cap_cmim units, each its own instance with its
own mismatch draw) is what every bench simulates. The error-and-noise model and
the logic's flow come next; what is not met or not built stands in
signoff/pending.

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

Figures of the last whole `signoff run` (`.ci/run` on a clean clone of commit
6647cb9, exit 0): every bench simulated the extracted array (each run's
cells.spice holds the 612 cap_cmim units of layout/cdac_array.py, each its own
instance; signoff's own table calls these runs "on the schematic", since the
other blocks are schematics). "Worst" is over tt (1.2 V, 27 C), ss_cold (1.08 V,
0 C, slow passives) and ff_hot (1.32 V, 85 C, fast passives). The model rows
wait for the error-and-noise model. Every unmet row is in signoff/pending.

| row | limit | tt | worst (corner) | bench | status |
|---|---|---|---|---|---|
| convert_tt: worst code error, 8 codes a range + R3/R4/R6 cases | <= 1 LSB | 0 | - | convert | met |
| convert: the same at every corner | <= 1 LSB | 0 | 0 (every judged conversion exact) | convert | met |
| power, analog and reference, 250 kS/s | <= 50 uW | 1.76 | - | convert | met |
| noise_low, input-referred, 85 C (estimate from .noise) | <= 0.30 mV rms | 0.180 | 0.207 (ff_hot) | noise | met |
| offset_low, sigma of 30 samples | <= 3 mV | 0.94 | 1.13 (ff_hot) | offset | met |
| offset_full, sigma of 30 samples | <= 6 mV | 1.86 | 2.25 (ff_hot) | offset | met |
| thd_full, held signal, -1 dBFS, 114.6 kHz | <= -70 dBc | -96.4 | -78.1 (ss_cold) | thd | met |
| logic_reset: outputs unknown after reset | 0 | 0 | - | logic (Icarus) | met |
| array_dnl (signoff/cdac_array.toml), worst of 30 samples | <= 0.5 LSB | 0.186 | 0.186 (ss_cold, array_dnl_corners) | array | met |
| dnl, inl, sndr (both ranges), model_agreement | spec | - | - | model (not built) | pending |
| logic_bench, flow_violations, flow_setup, flow_hold | spec | - | - | not built | pending |

The project's own rows:

| row | limit | tt | worst (corner) | bench | status |
|---|---|---|---|---|---|
| offset_repeat: each sample's search checked against itself | 0 misses | 0 of 30 | 0 of 90 | offset | met |
| noise_ktc_check: top-plate kT/C from .noise over sqrt(kT/C) | 0.9-1.1 | 1.378 | 1.378 | noise | unmet (the kit's PMOS noise model; pending) |
| comparator gain, low / full range common mode | >= 8 | 12.6 / 13.4 | 9.30 / 9.71 (ff_hot) | comparator | met |
| comparator resolve time, 0.25 mV | <= 50 ns | 19.2 | 32.3 (ss_cold) | comparator | met |
| comparator wrong decisions, incl. after a +-250 mV decision | 0 | 0 | 0 | comparator | met |
| comparator kickback near balance | <= 0.1 LSB | 0.066 | 0.070 (ss_cold) | comparator | met |
| array_cp: top-plate Cp over Ctot (extracted) | <= 0.10 | 0.025 | 0.028 (ff_hot) | array | met |
| array_units: groups with a wrong count of separate units | 0 | 0 | 0 | array | met |

The same rows on the schematic (the LVS schematic's `m = n` units) beside the
extracted array, where both were run:

| row | schematic (run) | extracted array (run) |
|---|---|---|
| convert, code error | 0 at tt, ss_cold, ff_hot (signoff sim, commit 6647cb9's benches with the comparator of before; one core each) | 0 at every corner (last CI) and at the five crossings (doc/crossings.md) |
| noise_low, 85 C | 0.191 mV at tt (signoff sim --schematic, the comparator of before) | 0.190 mV at tt, same comparator (signoff sim); 0.180 / 0.207 mV tt / ff_hot now (last CI) |
| Ctot, Cp, a (noise bench, tt) | 5.006 pF, 238 fF, 0.955 | 5.263 pF, 371 fF, 0.934 (the 150 fF trunk estimate included) |

Other figures of the last CI: thd_low_dbc -110.5 dBc at tt, -98.2 at ff_hot;
bootswitch stress max |Vgs|, |Vgd|, |Vds| 1.430 / 1.389 / 1.430 V at ff_hot
(budget 1.45; at the crossing ff 1.32 V 0 C |Vds| is 1.462 V: pending);
comparator energy 0.30 pJ a decision at tt. The drawn array is 170.7 x 90.9 um
(15,517 um^2), 34 x 18 cells on a 5 um pitch (doc/cdac_array.png). The planted
faults are caught on their figures: a preamp pair typed w=4u fails noise_low
(0.309 mV at ff_hot), a C8 unit moved into C7 fails array_dnl (1.81-2.13 LSB)
and LVS.

## Commands

    make          # build the logic, run the convert bench at typical, print its codes
    make test     # everything CI checks (.ci/run calls it)
    make layout   # draw the array: build/layout/cdac_array.gds (never committed)
    make crossings  # the blocks' shortest benches at the crossings of the ranges (outside CI; doc/crossings.md)

`make bench B=thd CORNER=ff_hot` runs one bench at one corner while designing.

## Tools this project needs

- `signoff`, the sign-off command (`signoff run signoff/nakvel.toml` and
  `signoff run signoff/cdac_array.toml`, run side by side by `make test`). Only
  a last line of **SIGNOFF PASS** means signed off; SIGNOFF OPEN means that
  every failure is on the list signoff/pending, which CI prints.
- ngspice 45 with XSPICE d_cosim and its vlnggen script, Verilator, Icarus
  Verilog, Yosys (read_slang built in), Python 3 with numpy and pytest, and the
  IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2), KLayout (the kit's PCells, its
  DRC deck), Magic and Netgen (signoff's LVS and extraction). .ci/run installs the Python
  packages and Debian's make, and stops with an error if any other is missing.

## Layout of the repository

ip/ blocks, rtl/ logic, layout/ the array's drawing script and its plot,
benches/ ngspice decks and their post scripts, signoff/ the configurations,
the locked limits (equal copies) and the pending list, crossings/ the
crossings' configuration (outside CI), tests/ product tests (tests/cases:
inputs the project wrote; tests/faults: the planted faults), tools/ small
project tools, doc/ design review (design_review.rst), design notes,
crossings and CI times.
