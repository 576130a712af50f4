* cdac_array -- one side of Nakvel's binary-weighted charge-redistribution array.
*
* C8..C0 = 256..1 units and CD = 1 unit (512 units, about 5.0 pF), cap_cmim,
* top plate (PLUS, Metal3/TopMetal side) on the comparator node `top`, bottom
* plates on the group nodes driven by the segment switches and refdrv.
*
* Unit: 2.5 um x 2.5 um = 6.25 um^2, perimeter 10 um. The kit's cap_cmim gives
*   C = cap_carea*w*l + CJSW*2*(w+l) = 1.5 fF/um^2*6.25 + 40 aF/um*10 = 9.775 fF,
*   sigma(dC/C) = 1 %*um/sqrt(w*l) = 0.40 % per unit (budget <= 0.41 %).
*
* Until the array is drawn, each group of n units is ONE cap_cmim whose
* rectangle has exactly the area AND the perimeter of n units:
*   w*l = n*6.25 um^2,  w + l = n*5 um
*   w = 2*n*A / (n*H + sqrt((n*H)^2 - 4*n*A)),  l = n*A / w   (A = 6.25, H = 5)
* so its nominal C equals n units' (area and perimeter terms), and the kit's
* mismatch, which scales 1/sqrt(w*l), gives it the sigma of n independent
* units (sigma_n = sigma_u/sqrt(n)). tests/test_cdac_groups.py checks both
* against the kit's formulas. All widths stay above the MIM minimum of 1.14 um.
*
* Wire loads are estimates (the kit's cparasitic follows the cap corner):
* the shielded top-plate trunk to 512 units about 150 fF; each bottom-plate
* net about 5 fF of trunk plus 0.2 fF a unit of local wiring.
.subckt cdac_array top b8 b7 b6 b5 b4 b3 b2 b1 b0 bd
XC8 top b8 cap_cmim w=1.251223u l=1278.748777u   $ 256 units, MSB half (the full range samples here)
XC7 top b7 cap_cmim w=1.252451u l=638.747549u    $ 128 units
XC6 top b6 cap_cmim w=1.254921u l=318.745079u    $ 64 units
XC5 top b5 cap_cmim w=1.259921u l=158.740079u    $ 32 units
XC4 top b4 cap_cmim w=1.270167u l=78.729833u     $ 16 units
XC3 top b3 cap_cmim w=1.291713u l=38.708287u     $ 8 units
XC2 top b2 cap_cmim w=1.339746u l=18.660254u     $ 4 units
XC1 top b1 cap_cmim w=1.464466u l=8.535534u      $ 2 units
XC0 top b0 cap_cmim w=2.5u l=2.5u                $ 1 unit, LSB
XCD top bd cap_cmim w=2.5u l=2.5u                $ 1 unit, dummy: stays at VMID in conversion
* estimated wire loads
XWT top 0 cparasitic c=150f    $ top-plate trunk, shielded (3 % of Ctot)
XW8 b8 0 cparasitic c=56.2f    $ 5 fF + 256 x 0.2 fF
XW7 b7 0 cparasitic c=30.6f    $ 5 fF + 128 x 0.2 fF
XW6 b6 0 cparasitic c=17.8f    $ 5 fF + 64 x 0.2 fF
XW5 b5 0 cparasitic c=11.4f    $ 5 fF + 32 x 0.2 fF
XW4 b4 0 cparasitic c=8.2f     $ 5 fF + 16 x 0.2 fF
XW3 b3 0 cparasitic c=6.6f     $ 5 fF + 8 x 0.2 fF
XW2 b2 0 cparasitic c=5.8f     $ 5 fF + 4 x 0.2 fF
XW1 b1 0 cparasitic c=5.4f     $ 5 fF + 2 x 0.2 fF
XW0 b0 0 cparasitic c=5.2f     $ 5 fF + 1 x 0.2 fF
XWD bd 0 cparasitic c=5.2f     $ 5 fF + 1 x 0.2 fF
.ends cdac_array
