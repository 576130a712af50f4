Nakvel rampgen off: both sides with en = 0, the pins swept over 0..VDD: power and the pin's load
* The bias is off too (en = 0). Power is what the supplies deliver into the ramp generators:
* VDD (the bias has a VDD of its own), and the bias's outputs into the ports (0 V ammeters;
* the bias draws them from VREF, VCM and its VDD), with the pins (both at one level) swept from
* 0 to VDD in 10 mV steps. What the pins' own sources deliver is printed apart (ppin).
* The pin's load: 1 V AC at 1 MHz on each pin at 0, VDD/4, VDD/2, 3 VDD/4 and VDD, C =
* Im(i)/(2 pi f), the largest of both pins.
.csparam vddc={vdd}
.csparam pl0={0*vdd/4}
.csparam pl1={1*vdd/4}
.csparam pl2={2*vdd/4}
.csparam pl3={3*vdd/4}
.csparam pl4={4*vdd/4}
.include rampgen_bias.sp

VVDD vdd 0 {vdd}
VVDDB vddb 0 {vdd}
VVREF vrefs 0 {vref}
RVREF vrefs vref 100
VVCM vcms 0 {vdd/2}
RVCM vcms vcm 100
VEN en 0 0
VRST rst 0 0
XBIAS en vref vcm vg vstp vstn irp irn ibp ibn vddb 0 rampgen_bias
* ammeters between the bias's outputs and the ports
VAGP vg vgp 0
VAGN vg vgn 0
VASP vstp vstpa 0
VASN vstn vstna 0
VARP irp irpa 0
VARN irn irna 0
VABP ibp ibpa 0
VABN ibn ibna 0
XRP pinp vgp vstpa irpa ibpa rst en vdd 0 rampgen
XRN pinn vgn vstna irna ibna rst en vdd 0 rampgen
VPP pinp 0 DC 0 AC 0
BPN pinnb 0 V = v(pinp)
VPN pinn pinnb DC 0 AC 0

.control
set num_threads=1
dc VPP 0 $&vddc 0.01
let pb = abs(v(vgp)*i(vagp)) + abs(v(vgn)*i(vagn)) + abs(v(vstpa)*i(vasp)) + abs(v(vstna)*i(vasn))
let pc = abs(v(irpa)*i(varp)) + abs(v(irna)*i(varn)) + abs(v(ibpa)*i(vabp)) + abs(v(ibna)*i(vabn))
let ptot = -v(vdd)*i(vvdd) + pb + pc
let pmax = vecmax(ptot)
let pvdd = vecmax(-v(vdd)*i(vvdd))
let ppin = vecmax(-v(pinp)*i(vpp) - v(pinn)*i(vpn))
let ipin = vecmax(abs(i(vpp)))
print pmax pvdd ppin ipin
* the same sweep downward: an operating point left by ngspice's transient op (the floating
* nodes of the off state may need it) would read otherwise
dc VPP $&vddc 0 -0.01
let pb = abs(v(vgp)*i(vagp)) + abs(v(vgn)*i(vagn)) + abs(v(vstpa)*i(vasp)) + abs(v(vstna)*i(vasn))
let pc = abs(v(irpa)*i(varp)) + abs(v(irna)*i(varn)) + abs(v(ibpa)*i(vabp)) + abs(v(ibna)*i(vabn))
let ptot = -v(vdd)*i(vvdd) + pb + pc
let pmax2 = vecmax(ptot)
print pmax2
alter VPP dc = $&pl0
alter VPP acmag = 1
ac lin 1 1meg 1meg
let cp_0 = abs(imag(i(vpp)))/(2*pi*1e6)
print cp_0
alter VPP acmag = 0
alter VPN acmag = 1
ac lin 1 1meg 1meg
let cn_0 = abs(imag(i(vpn)))/(2*pi*1e6)
print cn_0
alter VPN acmag = 0
alter VPP dc = $&pl1
alter VPP acmag = 1
ac lin 1 1meg 1meg
let cp_1 = abs(imag(i(vpp)))/(2*pi*1e6)
print cp_1
alter VPP acmag = 0
alter VPN acmag = 1
ac lin 1 1meg 1meg
let cn_1 = abs(imag(i(vpn)))/(2*pi*1e6)
print cn_1
alter VPN acmag = 0
alter VPP dc = $&pl2
alter VPP acmag = 1
ac lin 1 1meg 1meg
let cp_2 = abs(imag(i(vpp)))/(2*pi*1e6)
print cp_2
alter VPP acmag = 0
alter VPN acmag = 1
ac lin 1 1meg 1meg
let cn_2 = abs(imag(i(vpn)))/(2*pi*1e6)
print cn_2
alter VPN acmag = 0
alter VPP dc = $&pl3
alter VPP acmag = 1
ac lin 1 1meg 1meg
let cp_3 = abs(imag(i(vpp)))/(2*pi*1e6)
print cp_3
alter VPP acmag = 0
alter VPN acmag = 1
ac lin 1 1meg 1meg
let cn_3 = abs(imag(i(vpn)))/(2*pi*1e6)
print cn_3
alter VPN acmag = 0
alter VPP dc = $&pl4
alter VPP acmag = 1
ac lin 1 1meg 1meg
let cp_4 = abs(imag(i(vpp)))/(2*pi*1e6)
print cp_4
alter VPP acmag = 0
alter VPN acmag = 1
ac lin 1 1meg 1meg
let cn_4 = abs(imag(i(vpn)))/(2*pi*1e6)
print cn_4
alter VPN acmag = 0
.endc
.end
