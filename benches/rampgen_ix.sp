Nakvel rampgen current into X against v(X): both sides, X held through 1 Mohm and swept
* What conducts at X depends on v(X) and, through the T-switch's middle node m, on the output
* (the T-switch's X-side device, its junction, the ramp current's source; the pair's gate draws
* none). With m held at vg the output drops out, and this table, with v(X) over a kick's
* record, gives the charge a kick leaves on C_R. So that the table holds wherever the output
* matters, each output is held by a source at the level of the kick deck it serves (the bench
* edits the .param line below); the opamp's stages then rail, which changes nothing at X. X is
* swept from 120 to 240 mV in 4 mV steps (a kick moves it by tens of mV). The current into X
* from the source, read across the 1 Mohm, is written to rampgen_ix.txt. (With the outputs left
* to rail, the table stepped where they flipped, at X = vg; and in the slope deck beside the
* other pair the first operating point did not converge.)
.param levp=0.6 levn=0.6
.include rampgen_bias.sp

VVDD vdd 0 {vdd}
VVREF vrefs 0 {vref}
RVREF vrefs vref 100
VVCM vcms 0 {vdd/2}
RVCM vcms vcm 100
VEN en 0 {vdd}
VRST rst 0 0
XBIAS en vref vcm vg vstp vstn irp irn ibp ibn vdd 0 rampgen_bias
XRP pinp vg vstp xp ibp rst en vdd 0 rampgen
VRP irp xp 0
RSP xs xp 1meg
CPP pinp 0 1p
XRN pinn vg vstn xn ibn rst en vdd 0 rampgen
VRN irn xn 0
RSN xs xn 1meg
CPN pinn 0 1p
VXS xs 0 0.12
* the outputs at the kick's levels
VOP xrp.out 0 {levp}
VON xrn.out 0 {levn}
.option abstol=1e-15 reltol=1e-6 vntol=1e-9 gmin=1e-15

.control
set num_threads=1
dc VXS 0.12 0.24 0.004
let xfp = v(xp)
let ifp = (v(xs) - v(xp))/1e6
let xfn = v(xn)
let ifn = (v(xs) - v(xn))/1e6
set wr_singlescale
set wr_vecnames
wrdata rampgen_ix.txt xfp ifp xfn ifn
let n = length(xfp)
print n
.endc
.end
