* cdac_array -- one side of Nakvel's binary-weighted array (the LVS schematic of layout/cdac_array.py).
* Written as the drawn cell: each group is m parallel 2.5 x 2.5 um cap_cmim units
* (netgen merges parallel units; only m multiplies). Copies made with m share one
* mismatch draw, so this schematic is never simulated with mismatch samples: the
* benches simulate the extracted array, each unit its own instance. The ring of
* dummy units has both plates on vss (shorted dummies: netgen drops them, so they
* are not written here). Wire loads are the extracted ones; the top-plate trunk
* to the comparator is estimated at the top level.
.subckt cdac_array top b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vss
XC8 top b8 cap_cmim w=2.5u l=2.5u m=256   $ MSB half: the full range samples here alone
XC7 top b7 cap_cmim w=2.5u l=2.5u m=128   $ unit 9.775 fF, sigma 0.40 % (budget 0.41 %)
XC6 top b6 cap_cmim w=2.5u l=2.5u m=64
XC5 top b5 cap_cmim w=2.5u l=2.5u m=32
XC4 top b4 cap_cmim w=2.5u l=2.5u m=16
XC3 top b3 cap_cmim w=2.5u l=2.5u m=8
XC2 top b2 cap_cmim w=2.5u l=2.5u m=4
XC1 top b1 cap_cmim w=2.5u l=2.5u m=2
XC0 top b0 cap_cmim w=2.5u l=2.5u m=1     $ LSB
XCD top bd cap_cmim w=2.5u l=2.5u m=1     $ stays at VMID in conversion: the 512th unit
.ends cdac_array
