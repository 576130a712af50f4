# Crossings of the specification's ranges

Each block's shortest bench, run once outside CI at the crossings that the
specification's ranges allow (supply 1.08-1.32 V, 0-85 C, passives against
transistors). The corners are in crossings/nakvel_crossings.toml, which
includes signoff/nakvel.toml and adds them; `make crossings` runs

    signoff sim crossings/nakvel_crossings.toml comparator noise thd convert \
      --corner ff_lowv_hot,ss_lowv_hot,ss_cold_bcs,ff_hot_wcs,ff_cold --out build/crossings

The runs below were made with the benches of their time: convert and thd,
which the converter bench has since taken in (benches/converter.py, one run a
corner of convert's two decks, the thd deck a range, noise and offset, with
the whole converter's decks at a 500 ps maximum step); `make crossings` now
names comparator, noise and converter, and the five crossings are rerun on
it when the self-test's blocks are built.

This time the same command ran in two parts (thd apart, with --out
build/crossings_thd), each with -j so that its runs shared the machine's
eight cores; the trees are named below.

| corner | process | VDD | temp | passives (res, cap, hbt) | what it stresses |
|---|---|---|---|---|---|
| ff_lowv_hot | ff | 1.08 V | 85 C | bcs | fast and hot at low supply |
| ss_lowv_hot | ss | 1.08 V | 85 C | wcs | slow and hot at low supply |
| ss_cold_bcs | ss | 1.08 V | 0 C | bcs | slow transistors, fast passives |
| ff_hot_wcs | ff | 1.32 V | 85 C | wcs | fast transistors, slow passives |
| ff_cold | ff | 1.32 V | 0 C | bcs | fast and cold at high supply |

Every bench ran on the extracted array (build/layout/cdac_array.gds through
the cell's layout key: 612 cap_cmim units a side in each run's cells.spice);
signoff's own table names such runs "on the schematic", since the other
blocks are schematics. Every figure is recorded, failures too.

## convert, comparator and noise

Run: `signoff sim crossings/nakvel_crossings.toml comparator noise convert
--corner <the five> -j 4 --out build/crossings`, on the tree of commit
963327d: the top switch with its doubled gate and keepers, the first
conversion after reset charging the doubler, the comparator with the
preamp's 48 um pair and 218 fF loads, the latch's 2 um stacks with 30 fF
MIMs on each drain, the VMID divider of rppd 89 kohm halves. After this run
the latch's drain capacitors became NMOS gate capacitors of about the same
value (aecc33b: the MIM's series node stopped the simulator at ss_cold); the
crossings were not rerun for that change. convert ran in 7-8 minutes a
corner, both parts side by side.

| corner | code_error_lsb (21 judged conversions) | power_uw | vmid_dev low / full (mV) | status |
|---|---|---|---|---|
| ff_lowv_hot | 0 | 3.413 | 12.11 / 12.74 | met |
| ss_lowv_hot | 0 | 3.221 | 15.36 / 16.91 | met |
| ss_cold_bcs | 0 | 3.267 | 13.09 / 13.17 | met |
| ff_hot_wcs | 0 | 4.388 | 19.40 / 22.61 | met (vmid_dev 2.4 mV inside its 25 mV) |
| ff_cold | 0 | 3.937 | 16.00 / 17.57 | met |

Every judged conversion is exact at every crossing, both ranges, including
the first conversion after reset (the doubler charged from r(0) to f(0)),
the end codes, the over-range case, the range change in track and the
conversion after a stopped clock.

| corner | gain_low | gain_full | resolve_ns | resolve_full_ns | kickback_lsb | wrong_decisions | memory_mv | energy_pj | latch_stress (V) | noise_low_mv (85 C) | ktc_check_ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_lowv_hot | 8.30 | 8.74 | 24.9 | 29.6 | 0.049 | 0 | 0.045 | 0.47 | 1.174 | 0.122 | 1.041 |
| ss_lowv_hot | 9.78 | 12.10 | 40.2 | 48.9 | 0.048 | 0 | 0.032 | 0.58 | 1.218 | 0.100 | 1.022 |
| ss_cold_bcs | 13.59 | 16.30 | 34.4 | 45.2 | 0.078 | 0 | 0.031 | 0.53 | 1.320 | 0.110 | 1.022 |
| ff_hot_wcs | 8.42 | 8.92 | 19.4 | 21.5 | 0.042 | 0 | 0.044 | 0.80 | 1.416 | 0.113 | 1.049 |
| ff_cold | 10.97 | 11.78 | 15.5 | 17.6 | 0.068 | 0 | 0.039 | 0.67 | **1.466** | 0.124 | 1.049 |

The noise bench runs at 85 C at every corner (its row's `at`), so its
ff_cold run is the same as ff_hot's. One figure misses: **latch_stress
1.466 V at ff_cold** (limit 1.45 V), across the latch's XMA4, drain to
source: the SR stage's stack node floats at vdd and its rising gates lift
it. Three attempts to mend it are in doc/design-notes.md ("The latch's
stress"); it stands in signoff/pending as crossing_latch_stress_ff_cold. At
the CI corner ff_hot the same device reads 1.422 V. The figures closest to
their rows otherwise: gain_low 8.30 at ff_lowv_hot (row 8), resolve 40.2 ns
at ss_lowv_hot (row 50 ns; the full range's 48.9 ns is not a row),
kickback 0.078 LSB at ss_cold_bcs (row 0.1).

## thd (both ranges, with the bootswitch stress)

Run: `signoff sim crossings/nakvel_crossings.toml thd --corner <the five>
-j 5 --out build/crossings_thd`, on the tree of commit 45f2a5f (the thd
bench at 4 us a sample, 8 settling samples, the preamp's window each
sample; the thd bench holds no latch). About 17 minutes for the five, ten
ngspice runs at once on eight cores.

| corner | thd_full_dbc | thd_low_dbc | thd_halves_db | boot \|Vgs\| max (V) | \|Vgd\| max (V) | \|Vds\| max (V) | LSB-half gate, full range (V) | status |
|---|---|---|---|---|---|---|---|---|
| ff_lowv_hot | -92.35 | -92.43 | 0.03 | 1.179 | 1.179 | 1.178 | 0.012 | met |
| ss_lowv_hot | -96.67 | -96.35 | 0.09 | 1.181 | 1.181 | 1.181 | 0.013 | met |
| ss_cold_bcs | -94.76 | -94.66 | 0.08 | 1.176 | 1.176 | 1.176 | 0.012 | met |
| ff_hot_wcs | stopped | - | - | - | - | - | - | **no figure** |
| ff_cold | -92.00 | -91.91 | 0.06 | 1.430 | 1.388 | 1.430 | 0.011 | met |

At ff_hot_wcs the full range's run stopped with "timestep too small ...
trouble with node vcm#branch" at 156.5 us, the instant tps rises (r(0) of
sample 39) and the top switch's doubled gate turns its switches on; the low
range's run was cut with it. The same kind of stop met the LVS schematic's
low range at ff_hot at 244.5 us, also as tps rises (doc/design-notes.md,
"The full range's THD on the extracted array"). Not mended: it stands in
signoff/pending as crossing_thd_ff_hot_wcs. The CI corners' thd runs went
through (CI of 45f2a5f).

Run once more at the whole-converter decks' 500 ps maximum step (the thd
deck's full range alone, tran with tmax 0.5 ns, plain ngspice through
model/blocks.py on the crossing's header and the extracted cells, the deck of
66bbbfa): it had not ended after 126 minutes of wall time (75 CPU-minutes,
beside up to 18 other ngspice runs) and was stopped to free the cores for
CI, so it showed neither the stop nor its absence. At 500 ps the deck's 288
us need at least 576,000 steps; the finding stays open.
