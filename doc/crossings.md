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

@RUNS@
