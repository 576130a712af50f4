Nakvel rampgen slope: the current into C_R of both sides with their outputs held at nine levels
* In the ramp, all that flows into X other than through C_R is what C_R integrates. Here each X
* is held at DC by two resistors, 1 Gohm from VXP / VXN and 1 Gohm from the side's own pin: with
* the opamp's gain the pin then follows the source (pin - X = X - VX - 1 Gohm x I), and the
* current into X from both resistors, read from the voltages across them, is the current C_R
* would integrate with the output at that level. (A source holding X alone puts the pin at a
* rail but for a few uV of X, where the first operating point falls back to ngspice's transient
* op, which stopped before X was in equilibrium and left 0.2 pA unaccounted; and the branch
* current of an ideal source carries the solver's rounding, about 1 fA.) The nine levels run
* across the low range's span, the sides opposite: P at VCM - 0.2625 V + j 0.065625 V, N at
* VCM + 0.2625 V - j 0.065625 V, j = 0..8, read where each pin crosses its level along one
* .dc sweep of VXP (VXN follows it). Tolerances: abstol 1e-15, reltol 1e-6, vntol 1e-9, gmin
* 1e-15 (the default gmin, 1 pS on every junction, would put 0.2 pA on X); tighter ones
* (reltol 1e-7, vntol 1e-11) turn the kit's OSDI MOS to NaN at the first Newton step. The
* sweep is repeated at reltol 1e-4 on a grid shifted by half a step: the largest difference of
* the two readings, where nothing physical moves by more than aA, is the resolution. A sweep's
* first point (no level is read there) may need ngspice's transient op; the bench then relies
* on the two sweeps, each from its own operating point, agreeing.
.csparam lp0={vdd/2-0.2625+0*0.065625}
.csparam ln0={vdd/2+0.2625-0*0.065625}
.csparam lp1={vdd/2-0.2625+1*0.065625}
.csparam ln1={vdd/2+0.2625-1*0.065625}
.csparam lp2={vdd/2-0.2625+2*0.065625}
.csparam ln2={vdd/2+0.2625-2*0.065625}
.csparam lp3={vdd/2-0.2625+3*0.065625}
.csparam ln3={vdd/2+0.2625-3*0.065625}
.csparam lp4={vdd/2-0.2625+4*0.065625}
.csparam ln4={vdd/2+0.2625-4*0.065625}
.csparam lp5={vdd/2-0.2625+5*0.065625}
.csparam ln5={vdd/2+0.2625-5*0.065625}
.csparam lp6={vdd/2-0.2625+6*0.065625}
.csparam ln6={vdd/2+0.2625-6*0.065625}
.csparam lp7={vdd/2-0.2625+7*0.065625}
.csparam ln7={vdd/2+0.2625-7*0.065625}
.csparam lp8={vdd/2-0.2625+8*0.065625}
.csparam ln8={vdd/2+0.2625-8*0.065625}
.csparam lmid={vdd/2}
.include rampgen_bias.sp

* VDD without its 1 ohm: with it, the operating point of the N side's rampgen with the
* bootswitch does not converge (gmin and source stepping fail, ngspice 45, the kit's OSDI MOS)
VVDD vdd 0 {vdd}
VVREF vrefs 0 {vref}
RVREF vrefs vref 100
VVCM vcms 0 {vdd/2}
RVCM vcms vcm 100
VEN en 0 {vdd}
VRST rst 0 0
XBIAS en vref vcm vg vstp vstn irp irn ibp ibn vdd 0 rampgen_bias

* ---- P side: the ramp current sunk through irp
XRP pinp vg vstp xp ibp rst en vdd 0 rampgen
VRP irp xp 0
RSP xsp xp 1g
RFP pinp xp 1g
VXP xsp 0 0
CPP pinp 0 1p
* ---- N side: the ramp current sourced through irn
XRN pinn vg vstn xn ibn rst en vdd 0 rampgen
VRN irn xn 0
RSN xsn xn 1g
RFN pinn xn 1g
EXN xsn 0 xsp 0 1
CPN pinn 0 1p
.option abstol=1e-15 reltol=1e-6 vntol=1e-9 gmin=1e-15

.control
set num_threads=1
option reltol=1e-6
dc VXP -0.7 0.3 0.002
let ip = (v(xsp) - v(xp))/1e9 + (v(pinp) - v(xp))/1e9
let in = (v(xsn) - v(xn))/1e9 + (v(pinn) - v(xn))/1e9
let xpv = v(xp)
let xnv = v(xn)
meas dc i_p_0 find ip when v(pinp)=$&lp0 fall=1
meas dc i_n_0 find in when v(pinn)=$&ln0 fall=1
meas dc x_p_0 find xpv when v(pinp)=$&lp0 fall=1
meas dc vs_p_0 find v(xsp) when v(pinp)=$&lp0 fall=1
meas dc x_n_0 find xnv when v(pinn)=$&ln0 fall=1
meas dc vs_n_0 find v(xsp) when v(pinn)=$&ln0 fall=1
meas dc i_p_1 find ip when v(pinp)=$&lp1 fall=1
meas dc i_n_1 find in when v(pinn)=$&ln1 fall=1
meas dc x_p_1 find xpv when v(pinp)=$&lp1 fall=1
meas dc vs_p_1 find v(xsp) when v(pinp)=$&lp1 fall=1
meas dc x_n_1 find xnv when v(pinn)=$&ln1 fall=1
meas dc vs_n_1 find v(xsp) when v(pinn)=$&ln1 fall=1
meas dc i_p_2 find ip when v(pinp)=$&lp2 fall=1
meas dc i_n_2 find in when v(pinn)=$&ln2 fall=1
meas dc x_p_2 find xpv when v(pinp)=$&lp2 fall=1
meas dc vs_p_2 find v(xsp) when v(pinp)=$&lp2 fall=1
meas dc x_n_2 find xnv when v(pinn)=$&ln2 fall=1
meas dc vs_n_2 find v(xsp) when v(pinn)=$&ln2 fall=1
meas dc i_p_3 find ip when v(pinp)=$&lp3 fall=1
meas dc i_n_3 find in when v(pinn)=$&ln3 fall=1
meas dc x_p_3 find xpv when v(pinp)=$&lp3 fall=1
meas dc vs_p_3 find v(xsp) when v(pinp)=$&lp3 fall=1
meas dc x_n_3 find xnv when v(pinn)=$&ln3 fall=1
meas dc vs_n_3 find v(xsp) when v(pinn)=$&ln3 fall=1
meas dc i_p_4 find ip when v(pinp)=$&lp4 fall=1
meas dc i_n_4 find in when v(pinn)=$&ln4 fall=1
meas dc x_p_4 find xpv when v(pinp)=$&lp4 fall=1
meas dc vs_p_4 find v(xsp) when v(pinp)=$&lp4 fall=1
meas dc x_n_4 find xnv when v(pinn)=$&ln4 fall=1
meas dc vs_n_4 find v(xsp) when v(pinn)=$&ln4 fall=1
meas dc i_p_5 find ip when v(pinp)=$&lp5 fall=1
meas dc i_n_5 find in when v(pinn)=$&ln5 fall=1
meas dc x_p_5 find xpv when v(pinp)=$&lp5 fall=1
meas dc vs_p_5 find v(xsp) when v(pinp)=$&lp5 fall=1
meas dc x_n_5 find xnv when v(pinn)=$&ln5 fall=1
meas dc vs_n_5 find v(xsp) when v(pinn)=$&ln5 fall=1
meas dc i_p_6 find ip when v(pinp)=$&lp6 fall=1
meas dc i_n_6 find in when v(pinn)=$&ln6 fall=1
meas dc x_p_6 find xpv when v(pinp)=$&lp6 fall=1
meas dc vs_p_6 find v(xsp) when v(pinp)=$&lp6 fall=1
meas dc x_n_6 find xnv when v(pinn)=$&ln6 fall=1
meas dc vs_n_6 find v(xsp) when v(pinn)=$&ln6 fall=1
meas dc i_p_7 find ip when v(pinp)=$&lp7 fall=1
meas dc i_n_7 find in when v(pinn)=$&ln7 fall=1
meas dc x_p_7 find xpv when v(pinp)=$&lp7 fall=1
meas dc vs_p_7 find v(xsp) when v(pinp)=$&lp7 fall=1
meas dc x_n_7 find xnv when v(pinn)=$&ln7 fall=1
meas dc vs_n_7 find v(xsp) when v(pinn)=$&ln7 fall=1
meas dc i_p_8 find ip when v(pinp)=$&lp8 fall=1
meas dc i_n_8 find in when v(pinn)=$&ln8 fall=1
meas dc x_p_8 find xpv when v(pinp)=$&lp8 fall=1
meas dc vs_p_8 find v(xsp) when v(pinp)=$&lp8 fall=1
meas dc x_n_8 find xnv when v(pinn)=$&ln8 fall=1
meas dc vs_n_8 find v(xsp) when v(pinn)=$&ln8 fall=1
print i_p_0 i_n_0 x_p_0 x_n_0 i_p_1 i_n_1
print x_p_1 x_n_1 i_p_2 i_n_2 x_p_2 x_n_2
print i_p_3 i_n_3 x_p_3 x_n_3 i_p_4 i_n_4
print x_p_4 x_n_4 i_p_5 i_n_5 x_p_5 x_n_5
print i_p_6 i_n_6 x_p_6 x_n_6 i_p_7 i_n_7
print x_p_7 x_n_7 i_p_8 i_n_8 x_p_8 x_n_8
print vs_p_0 vs_p_1 vs_p_2 vs_p_3 vs_p_4 vs_p_5 vs_p_6 vs_p_7 vs_p_8
print vs_n_0 vs_n_1 vs_n_2 vs_n_3 vs_n_4 vs_n_5 vs_n_6 vs_n_7 vs_n_8
option reltol=1e-4
dc VXP -0.699 0.3 0.002
let ip = (v(xsp) - v(xp))/1e9 + (v(pinp) - v(xp))/1e9
let in = (v(xsn) - v(xn))/1e9 + (v(pinn) - v(xn))/1e9
let xpv = v(xp)
let xnv = v(xn)
meas dc ia_p_0 find ip when v(pinp)=$&lp0 fall=1
meas dc ia_n_0 find in when v(pinn)=$&ln0 fall=1
meas dc ia_p_1 find ip when v(pinp)=$&lp1 fall=1
meas dc ia_n_1 find in when v(pinn)=$&ln1 fall=1
meas dc ia_p_2 find ip when v(pinp)=$&lp2 fall=1
meas dc ia_n_2 find in when v(pinn)=$&ln2 fall=1
meas dc ia_p_3 find ip when v(pinp)=$&lp3 fall=1
meas dc ia_n_3 find in when v(pinn)=$&ln3 fall=1
meas dc ia_p_4 find ip when v(pinp)=$&lp4 fall=1
meas dc ia_n_4 find in when v(pinn)=$&ln4 fall=1
meas dc ia_p_5 find ip when v(pinp)=$&lp5 fall=1
meas dc ia_n_5 find in when v(pinn)=$&ln5 fall=1
meas dc ia_p_6 find ip when v(pinp)=$&lp6 fall=1
meas dc ia_n_6 find in when v(pinn)=$&ln6 fall=1
meas dc ia_p_7 find ip when v(pinp)=$&lp7 fall=1
meas dc ia_n_7 find in when v(pinn)=$&ln7 fall=1
meas dc ia_p_8 find ip when v(pinp)=$&lp8 fall=1
meas dc ia_n_8 find in when v(pinn)=$&ln8 fall=1
print ia_p_0 ia_n_0 ia_p_1 ia_n_1 ia_p_2 ia_n_2
print ia_p_3 ia_n_3 ia_p_4 ia_n_4 ia_p_5 ia_n_5
print ia_p_6 ia_n_6 ia_p_7 ia_n_7 ia_p_8 ia_n_8
.endc
.end
