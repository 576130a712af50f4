# Crossings of the specification's ranges

Each block's shortest bench, run once outside CI at the crossings that the
specification's ranges allow (supply 1.08-1.32 V, 0-85 C, passives against
transistors). The corners are in crossings/nakvel_crossings.toml, which
includes signoff/nakvel.toml and adds them; `make crossings` runs

    signoff sim crossings/nakvel_crossings.toml comparator noise thd convert \
      --corner ff_lowv_hot,ss_lowv_hot,ss_cold_bcs,ff_hot_wcs,ff_cold --out build/crossings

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

## thd (both ranges, with the bootswitch stress)

Run: `signoff sim crossings/nakvel_crossings.toml thd --corner <the five> -j 3`,
on the tree of commit 40c5bc7 with the [spice] abstol at ngspice's default (as
adopted since), i.e. before the comparator change of 6647cb9 (the thd bench
loads the plates with the preamp's input, its clock held low). 670-690 s a run.

| corner | thd_full_dbc | thd_low_dbc | boot \|Vgs\| max (V) | \|Vgd\| max (V) | \|Vds\| max (V) | LSB-half gate, full range (V) | status |
|---|---|---|---|---|---|---|---|
| ff_lowv_hot | -104.23 | -105.27 | 1.182 | 1.182 | 1.179 | 0.008 | met |
| ss_lowv_hot | -86.72 | -106.89 | 1.182 | 1.182 | 1.211 | 0.009 | met |
| ss_cold_bcs | -90.38 | -109.09 | 1.178 | 1.178 | 1.240 | 0.010 | met |
| ff_hot_wcs | -103.89 | -103.16 | 1.431 | 1.398 | 1.431 | 0.007 | met |
| ff_cold | -104.31 | -109.24 | 1.435 | 1.392 | **1.462** | 0.007 | **stress over the 1.45 V budget** |

thd_full is met everywhere (limit -70 dBc; worst -86.7 dBc, slow and hot at
low supply). The bootswitch's stress budget (architecture section 3: 1.45 V on
every device) is missed at ff_cold by 12 mV (|Vds|); at the CI corner ff_hot
(1.32 V, 85 C) it is 1.43 V. Mended since (doc/design-notes.md, "Bootswitch
stress at the crossing ff, 1.32 V, 0 C"): keepers hold the middle node of each
gate-discharge pair at vss through track. Rerun at ff_cold only, after the
change (`signoff sim crossings/nakvel_crossings.toml thd --corner ff_cold`,
extracted array, the comparator of 6647cb9 and after):

| corner | thd_full_dbc | thd_low_dbc | boot \|Vgs\| max (V) | \|Vgd\| max (V) | \|Vds\| max (V) | LSB-half gate, full range (V) | status |
|---|---|---|---|---|---|---|---|
| ff_cold | -105.19 | -112.19 | 1.430 | 1.389 | 1.430 | 0.007 | met |

The other four crossings were not rerun after the keepers.

## convert

Run: `signoff sim crossings/nakvel_crossings.toml convert --corner <the five> -j 5`,
on the same tree as thd above (the comparator before 6647cb9's change).
1070-1170 s a run.

| corner | code_error_lsb (21 judged conversions) | power_uw | status |
|---|---|---|---|
| ff_lowv_hot | 0 | 1.741 | met |
| ss_lowv_hot | 0 | 1.435 | met |
| ss_cold_bcs | 0 | 1.378 | met |
| ff_hot_wcs | 0 | 2.359 | met |
| ff_cold | 0 | 1.914 | met |

Every judged conversion is exact at every crossing, both ranges, including
the end codes, the over-range case, the range change in track and the
conversion after a stopped clock.

## comparator and noise

Run: `signoff sim crossings/nakvel_crossings.toml comparator noise --corner <the five> -j 5`,
on the tree of commit 6647cb9 (the comparator with its common-mode charge
compensation). The noise bench runs at 85 C at every corner (its row's
`at`), so its ff_cold run is the same as ff_hot's and ss_cold_bcs differs from
ss_lowv_hot only in the passives.

| corner | gain_low | gain_full | resolve_ns | resolve_full_ns | kickback_lsb | wrong_decisions | memory_mv | energy_pj | noise_low_mv (85 C) |
|---|---|---|---|---|---|---|---|---|---|
| ff_lowv_hot | 8.99 | 9.26 | 19.4 | 22.4 | 0.051 | 0 | 0.043 | 0.25 | 0.210 |
| ss_lowv_hot | 11.06 | 12.19 | 32.3 | 38.3 | 0.052 | 0 | 0.030 | 0.28 | 0.161 |
| ss_cold_bcs | 14.69 | 16.23 | 29.0 | 36.9 | 0.088 | 0 | 0.032 | 0.25 | 0.173 |
| ff_hot_wcs | 9.34 | 9.70 | 14.4 | 15.6 | 0.044 | 0 | 0.040 | 0.42 | 0.194 |
| ff_cold | 12.22 | 12.95 | 12.2 | 13.6 | 0.075 | 0 | 0.038 | 0.34 | 0.207 |

Every row is met at every crossing (gain >= 8, resolve <= 50 ns, 0 wrong
decisions, kickback <= 0.1 LSB, noise_low <= 0.30 mV). Two figures sit closer
to their rows than at the CI corners: gain_low 8.99 at ff_lowv_hot (fast and
hot at low supply), and kickback 0.088 LSB at ss_cold_bcs, above the 0.08 LSB
(20 % margin) held at the CI corners but within the row's 0.1 LSB.
noise_ktc_check reads 1.377-1.379 everywhere (its known open item).
