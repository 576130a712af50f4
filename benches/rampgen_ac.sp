Nakvel rampgen loop: phase margin by a double injection where C_R meets X, P at a level and N opposite, one load
* The loop runs out -> plate b -> C_R -> X -> opamp -> out. The bench's copy of the cell,
* rampgen_lb, brings C_R's X plate out as port lbx; VLB* (0 V) and ILB* (0 A) between lbx and X
* are Middlebrook's voltage and current injections: every impedance at X stays in place, and
* T = (Tv Ti - 1)/(Tv + Ti + 2) from the two runs, Tv = (1 - v(x))/v(x) with 1 V injected,
* Ti = i/(1 - i) with 1 A injected; both sides are injected together (they share only the
* bias's low-impedance outputs). As in a conversion, P sits at its level and N at the opposite
* one (VCM + VCM - P's). X is held at DC as in the slope deck (rampgen_dc): 1 Gohm from VXP /
* VXN, at the value it found for each side's level (the bench edits the .param lines below),
* and 1 Gohm from the side's pin; against C_R they count below 20 Hz only (the sweep starts at
* 100 Hz). Every ac analysis
* solves its operating point afresh, which with the bootswitch and array converges only from
* a start near it: the .nodeset lines give the level to the output's nodes and X.
* load: 0 = hold (the test switch and the pin's 1 pF), 1 = track in the low range (the
* bootswitch with every segment on, the array's top at VCM through 1 kohm), 2 = track in the
* full range (C8's segment only, C7..C0 and CD on their drivers at VMID). A tracking segment's boosted gate is held at the pin's level plus
* VDD through 1e9 H (the booster's DC state has no bootstrap charge).
.param load=0
.param levp=0.6 levn=0.6
.param vsp=0.2 vsn=0.2 xpn=0.2 xnn=0.2
.csparam loadc={load}
.include rampgen_bias.sp

* supplies through their source impedances
* VDD without its 1 ohm: with it, the operating point of the N side's rampgen with the
* bootswitch does not converge (gmin and source stepping fail, ngspice 45, the kit's OSDI MOS)
VVDD vdd 0 {vdd}
VVREF vrefs 0 {vref}
RVREF vrefs vref 100
VVCM vcms 0 {vdd/2}
RVCM vcms vcm 100
VVMID vmid 0 {vref/2}
VEN en 0 {vdd}
VRST rst 0 0
VTRK trk 0 {(load > 0)*vdd}
VTRKLO trklo 0 {(load == 1)*vdd}
XBIAS en vref vcm vg vstp vstn irp irn ibp ibn vdd 0 rampgen_bias
VXP xhp 0 {vsp}
VXN xhn 0 {vsn}

* ---- P side: the ramp current from irp
XRP pinp vg vstp xp ibp rst en vdd 0 lbp rampgen_lb
VRP irp xp 0
VLBP xp lbp DC 0 AC 0
ILBP 0 xp DC 0 AC 0
RSP xhp xp 1g
RFP pinp xp 1g
CPP pinp 0 1p
* ---- N side: the ramp current into irn
XRN pinn vg vstn xn ibn rst en vdd 0 lbn rampgen_lb
VRN irn xn 0
VLBN xn lbn DC 0 AC 0
ILBN 0 xn DC 0 AC 0
RSN xhn xn 1g
RFN pinn xn 1g
CPN pinn 0 1p

.if (load > 0)
* tracking: the bootswitch and its array on each pin (top plates at VCM through the top switch)
XBSP pinp trk trklo b8p b7p b6p b5p b4p b3p b2p b1p b0p bdp vdd 0 bootswitch
XARP topp b8p b7p b6p b5p b4p b3p b2p b1p b0p bdp 0 cdac_array
RTOPP topp vcm 1k
XBSN pinn trk trklo b8n b7n b6n b5n b4n b3n b2n b1n b0n bdn vdd 0 bootswitch
XARN topn b8n b7n b6n b5n b4n b3n b2n b1n b0n bdn 0 cdac_array
RTOPN topn vcm 1k
VG8P g8p 0 {levp+vdd}
LG8P g8p xbsp.g8 1e9
VG8N g8n 0 {levn+vdd}
LG8N g8n xbsn.g8 1e9
.endif
.if (load == 2)
* full range: C7..C0 and CD on their drivers at VMID
RDP7 b7p vmid 100
RDP6 b6p vmid 100
RDP5 b5p vmid 100
RDP4 b4p vmid 100
RDP3 b3p vmid 100
RDP2 b2p vmid 100
RDP1 b1p vmid 100
RDP0 b0p vmid 100
RDPD bdp vmid 100
RDN7 b7n vmid 100
RDN6 b6n vmid 100
RDN5 b5n vmid 100
RDN4 b4n vmid 100
RDN3 b3n vmid 100
RDN2 b2n vmid 100
RDN1 b1n vmid 100
RDN0 b0n vmid 100
RDND bdn vmid 100
.endif
.if (load == 1)
VGLP glp 0 {levp+vdd}
LGLP glp xbsp.glo 1e9
VGLN gln 0 {levn+vdd}
LGLN gln xbsn.glo 1e9
.endif

* the corner's options (gear, reltol 1e-4): at reltol 1e-6 the operating point with the bootswitch
* and array did not converge

.nodeset v(pinp)={levp} v(xrp.out)={levp} v(xrp.o)={levp} v(xrp.b)={levp} v(xrp.cz)={levp} v(xp)={xpn} v(pinn)={levn} v(xrn.out)={levn} v(xrn.o)={levn} v(xrn.b)={levn} v(xrn.cz)={levn} v(xn)={xnn}

.control
set num_threads=1
op
let pinp_dc = v(pinp)
let pinn_dc = v(pinn)
print pinp_dc pinn_dc
* voltage injection, both sides, then current injection
alter VLBP acmag = 1
alter VLBN acmag = 1
ac dec 10 100 300meg
let bqp = v(xp)
let bqn = v(xn)
set plv = $curplot
alter VLBP acmag = 0
alter VLBN acmag = 0
alter ILBP acmag = 1
alter ILBN acmag = 1
ac dec 10 100 300meg
let bv = {$plv}.bqp
let cq = i(vlbp)
let tt = ((1 - bv)/bv*cq/(1 - cq) - 1)/((1 - bv)/bv + cq/(1 - cq) + 2)
let tdb = db(tt)
let tph = 180/pi*cph(tt)
meas ac fc_p when tdb=0 fall=1
meas ac ph_p find tph at=fc_p
let pm_p = 180 + ph_p
let bv = {$plv}.bqn
let cq = i(vlbn)
let tt = ((1 - bv)/bv*cq/(1 - cq) - 1)/((1 - bv)/bv + cq/(1 - cq) + 2)
let tdb = db(tt)
let tph = 180/pi*cph(tt)
meas ac fc_n when tdb=0 fall=1
meas ac ph_n find tph at=fc_n
let pm_n = 180 + ph_n
print pm_p fc_p pm_n fc_n
if loadc = 0
  * the integrator at 100 Hz: |v(pin)| = 1/(2 pi 100 C_R) for 1 A into X
  meas ac vp100 find vm(pinp) at=100
  meas ac vn100 find vm(pinn) at=100
  let cr_p = 1/(2*pi*100*vp100)
  let cr_n = 1/(2*pi*100*vn100)
  print cr_p cr_n
end
.endc
.end
