Nakvel noise bench: input-referred noise of the converter, low range (an estimate)
* The integrating preamp has no DC operating point (R5): .noise runs on it held at
* its mid-window point by a DC-only fixture (10 mH inductors), its input PSD
* weighted by the window's sinc^2; the load's reset kT/C and the latch (held the
* same way) are referred through G; every part, the sampling network's
* kT/(Ctot+Cp) too, is referred from the top plates to the input through a.
* T_int, G and the levels come from a transient in this deck; Ctot and Cp from AC.
* ktc_check_ratio: .noise of the top plates with the switch on, over sqrt(2kT/C).
* Source resistors of the bench are noiseless (noisy=0).

* supply and clock through their source impedances
VDD vdds 0 {vdd}
RVDD vdds vdda 1
VCLK clks 0 PULSE(0 {vdd} 20n 0.5n 0.5n 124.5n 250n)
RCLK clks clk 100

* ---- (a) transient: preamp + latch on floating 5 pF top plates, +1 mV at CM 0.25 V
XCTP topp 0 cap_cmim w=57.7u l=57.7u
XCTN topn 0 cap_cmim w=57.7u l=57.7u
Xpre topp topn pop pon clk vdda 0 preamp
Xlat pop pon outp outn clk vdda 0 latch
.ic v(topp)=0.2505 v(topn)=0.2495 v(outp)=0 v(outn)={vdd}

* ---- (b) preamp held at its mid-window point, clock held high, latch input as load
.param vhold=0.28 vfire=0.56 phold=1.0
VCKH ckhs 0 {vdd}
RCKH ckhs ckh 100
VCKL ckls 0 0
RCKL ckls ckl 100
VINP inps 0 DC 0.25 AC 1
RINP inps binp 100 noisy=0
VINN inns 0 DC 0.25
RINN inns binn 100 noisy=0
Xpb binp binn bop bon ckh vdda 0 preamp
Xlb bop bon lbp lbn ckl vdda 0 latch
VHP hps 0 {vhold}
LHP hps bop 10m
VHN hns 0 {vhold}
LHN hns bon 10m
VHD hds 0 {vdd}
LHD hds xpb.nr 10m

* ---- (b2) the same, for the output capacitance (differential AC current)
VINP2 inps2 0 DC 0.25
RINP2 inps2 binp2 100 noisy=0
Xpc binp2 binn2 cop con ckh vdda 0 preamp
RINN2 inns binn2 100 noisy=0
Xlc2 cop con lcp lcn ckl vdda 0 latch
VHP2 hps2 0 {vhold}
LHP2 hps2 cop 10m
VHN2 hns2 0 {vhold}
LHN2 hns2 con 10m
VHD2 hds2 0 {vdd}
LHD2 hds2 xpc.nr 10m
IOP 0 cop DC 0 AC 1
ION 0 con DC 0 AC 1 180

* ---- (c) latch held in its integration phase: clock high, pair drains held
VLIP lips 0 DC {vfire} AC 1
RLIP lips lip 100 noisy=0
VLIN lins 0 DC {vfire}
RLIN lins lin 100 noisy=0
Xll lip lin llp lln ckh vdda 0 latch
VP1 p1s 0 {phold}
LP1 p1s xll.p1 10m
VP2 p2s 0 {phold}
LP2 p2s xll.p2 10m
VX1 x1s 0 {vdd}
LX1 x1s xll.xn 10m
VX2 x2s 0 {vdd}
LX2 x2s xll.xp 10m

* ---- (d) sampling network, top switch on, bottom plates at VMID: kT/C check
VREFS vrefs 0 DC {vref} AC 1
RREF vrefs vrefa 100
Xrm vrefa 0 vmid vdda 0 refmid
XAP tp vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid 0 cdac_array
XAN tn vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid 0 cdac_array
XWTP tp 0 cparasitic c=150f   $ top-plate trunks, as at the top level
XWTN tn 0 cparasitic c=150f
VCMS vcms 0 {vdd/2}
RVCM vcms vcm 100
VTPS tpss 0 {vdd}
RTPS tpss tps 100
Xts tp tn vcm tps vdda 0 topswitch
* the top switch's doubled gate has no DC operating point: a DC-only fixture holds
* it at its level in track (0.93 of 2 VDD, a transient of the block at each corner)
VGD gds 0 {1.86*vdd}
LGD gds xts.g 10m
Xpd tp tn pdp pdn ckl vdda 0 preamp

* ---- (d1) reference for the integration: the same plates, a plain 2 kohm
*      resistor from each plate to VCM in place of the top switch
XAP1 tr1 vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid 0 cdac_array
XAN1 tr2 vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid 0 cdac_array
XWT1 tr1 0 cparasitic c=150f
XWT2 tr2 0 cparasitic c=150f
RRP tr1 vcm 2k
RRN tr2 vcm 2k
Xpr tr1 tr2 prp prn ckl vdda 0 preamp

* ---- (d2) the same, top switch off (conversion): the whole top-plate net, Ctot + Cp
XAP2 tp2 vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid 0 cdac_array
XAN2 tn2 vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid 0 cdac_array
XWT3 tp2 0 cparasitic c=150f
XWT4 tn2 0 cparasitic c=150f
VTPO tpos 0 0
RTPO tpos tpo 100
Xts2 tp2 tn2 vcm tpo vdda 0 topswitch
Xpd2 tp2 tn2 pdp2 pdn2 ckl vdda 0 preamp
VTH2 ths2 0 {vdd/2}
LTP2 ths2 tp2 10m
LTN2 ths2 tn2 10m
ITP 0 tp2 DC 0 AC 1
ITN 0 tn2 DC 0 AC 1 180

* ---- (e) Ctot: all bottom plates of one array driven, top plate held
VBE be 0 DC 0.25 AC 1
VTE te 0 DC {vdd/2}
XAE te be be be be be be be be be be 0 cdac_array
* (saves: set in .control per analysis; a .save line would void the .noise runs)

.control
set bad = 0
let kb = 1.380649e-23
let tk = $temp + 273.15
* ---------- (a) the transient
save v(topp) v(topn) v(pop) v(pon) v(xlat.xn) v(xlat.xp) v(xlat.p1) v(xlat.p2) v(vdda)
tran 0.02n 150n
let vsup = v(vdda)[0]
let vd_in = 1e-3
let xavg = (v(xlat.xn) + v(xlat.xp))/2
let pavg = (v(xlat.p1) + v(xlat.p2))/2
let oavg = (v(pop) + v(pon))/2
let vfi = vsup - 0.01
let tfire = -1
let tstart = -1
let tlat = -1
meas tran tfire when xavg = $&vfi fall=1
meas tran tstart when oavg = 0.02 rise=1
meas tran tlat when pavg = $&vfi fall=1
if (tfire lt 0) or (tstart lt 0) or (tlat lt 0)
  echo measurement failed: the transient found no window
  set bad = 1
else
  let vdo = v(pop) - v(pon)
  meas tran gdo find vdo at=$&tfire
  meas tran vof find oavg at=$&tfire
  meas tran pf find pavg at=$&tfire
  let g = gdo / vd_in
  let tint = tfire - tstart
  let tl = tfire - tlat
  let vh = vof/2
  let ph = (vsup + pf)/2
  let tint_ns = tint*1e9
  let tl_ns = tl*1e9
  set g_s = $&g
  set tint_s = $&tint
  set tintns_s = $&tint_ns
  set tl_s = $&tl
  set vh_s = $&vh
  set vf_s = $&vof
  set ph_s = $&ph
  echo window: T_int = $&tint_ns ns, latch T = $&tl_ns ns, G = $&g, output at the decision $&vof V
end
if $bad = 0
  alterparam vhold = $vh_s
  alterparam vfire = $vf_s
  alterparam phold = $ph_s
  reset
  * ---------- capacitances, from the imaginary part of the admittance
  * (100 MHz: the 10 mH fixtures are open, 1/(w^2 L) = 0.25 fF)
  delete all
  save v(cop) v(con) v(tp2) v(tn2) i(vte)
  ac lin 1 100meg 100meg
  let w = 2*pi*real(frequency)
  let cout = imag(2/(v(cop) - v(con)))/w
  let cnode = imag(2/(v(tp2) - v(tn2)))/w
  let ctot = abs(imag(i(vte)))/w
  let cp = cnode - ctot
  let a = ctot/cnode
  let cout_ff = real(cout)*1e15
  let ctot_pf = real(ctot)*1e12
  let cp_ff = real(cp)*1e15
  let a_r = real(a)
  let cnode_r = real(cnode)
  let cout_r = real(cout)
  set cnode_s = $&cnode_r
  set cout_s = $&cout_r
  set a_s = $&a_r
  echo capacitance: C_out = $&cout_ff fF a side, Ctot = $&ctot_pf pF, Cp = $&cp_ff fF, a = $&a_r
  let cnode_pf = cnode_r*1e12
  set ctotpf_s = $&ctot_pf
  set cnodepf_s = $&cnode_pf
  * ---------- preamp: input-referred PSD weighted by sinc^2 over T_int
  delete all
  noise v(bop,bon) VINP dec 50 100k 100G
  setplot noise1
  let f = frequency
  let s = inoise_spectrum^2
  let x = pi*f*$tint_s
  let wgt = (x lt 3)*(sin(x)/x)^2 + (x ge 3)*0.5/(x^2)
  let y = s*wgt
  let n = length(f)
  let yy = (y[1,n-1] + y[0,n-2])/2
  let dff = f[1,n-1] - f[0,n-2]
  let var_pre = mean(yy*dff)*(n-1)
  let npre = sqrt(var_pre)*1e3
  set npre_s = $&npre
  * ---------- latch: the same over its own time, then over G
  noise v(xll.p1,xll.p2) VLIP dec 50 100k 100G
  setplot noise3
  let f = frequency
  let s = inoise_spectrum^2
  let x = pi*f*$tl_s
  let wgt = (x lt 3)*(sin(x)/x)^2 + (x ge 3)*0.5/(x^2)
  let y = s*wgt
  let n = length(f)
  let yy = (y[1,n-1] + y[0,n-2])/2
  let dff = f[1,n-1] - f[0,n-2]
  let var_l = mean(yy*dff)*(n-1)
  let nlat_in = sqrt(var_l)*1e3
  let nlat = nlat_in/$g_s
  set nlat_s = $&nlat
  echo latch noise at its own input: $&nlat_in mV rms
  * ---------- kT/C check: top switch on, v(tp)-v(tn) integrated over frequency
  noise v(tp,tn) VREFS dec 20 1 100G
  setplot noise6
  let ktc_sim = onoise_total*1e3
  let ktc_calc = sqrt(2*kb*tk/$cnode_s)*1e3
  let ratio = ktc_sim/ktc_calc
  set ktcsim_s = $&ktc_sim
  set ktccalc_s = $&ktc_calc
  set ratio_s = $&ratio
  noise v(tr1,tr2) VREFS dec 20 1 100G
  setplot noise8
  let ktc_res = onoise_total*1e3
  let ratio_r = ktc_res/$ktccalc_s
  echo ktc_noise_sim_mv = $ktcsim_s
  echo ktc_noise_calc_mv = $ktccalc_s
  echo ktc_check_ratio = $ratio_s
  echo ktc_check_resistor_ratio = $&ratio_r
  let ktc_use = $ktccalc_s
  if $ktcsim_s gt $ktccalc_s
    let ktc_use = $ktcsim_s
  end
  * ---------- the parts at the top plates, then input-referred through a (k = 1, low range)
  let nres = sqrt(2*kb*tk/$cout_s)/$g_s*1e3
  let ncmp = sqrt($npre_s^2 + nres^2 + $nlat_s^2)
  let ntot = sqrt(ncmp^2 + ktc_use^2)/$a_s
  echo window_ns = $tintns_s
  echo gain = $g_s
  echo ctot_pf = $ctotpf_s
  echo cnode_pf = $cnodepf_s
  echo attenuation_a = $a_s
  echo noise_pre_mv = $npre_s
  echo noise_reset_mv = $&nres
  echo noise_latch_mv = $nlat_s
  echo noise_cmp_top_mv = $&ncmp
  echo noise_ktc_top_mv = $&ktc_use
  echo an estimate: the comparator's three parts and the sampled kT/C, root sum of squares at the top plates, over a: input-referred, low range
  echo noise_low_mv = $&ntot
end
.endc
.end
