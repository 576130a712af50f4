Nakvel testbias bench: the self-test's bias, ramp currents and levels
* Loads as the ramp generators give them: irp and irn held at vg's level (0.2 V) by
* 0 V-measured sources, ibp and ibn into diode-connected PMOS (VDD - 0.5 V at 2 uA),
* vstp and vstn each into 10 pF (C_R's plate), vg into 3 pF.
* Levels and currents come from an operating point with en = 1; the start-up runs
* ramp VDD (and VCM = VDD/2) from 0 in 1 us and in 1 ms with en = 0, raise en 5 us
* (25 us) after the 1 us (1 ms) ramp (a logic level that follows VDD, 1 ns edge) and run 40 us on.
* startup_us: the latest time after en at which any output is outside 10 % of its
* move from its off level (VCM for vstp, vstn; 0 for the rest) to the operating
* point's value, worse of both ramps. The run also checks that each output ends
* within 1 % of that value, so a slow tail cannot hide behind the record's end.
* off_power_nw: en = 0, power from vdd, vref and vcm, each source's |mean| over
* the 20 us before en in the 1 ms ramp (a transient: an operating point with
* en = 0 can land on a false solution).
* ir_p_off_pa, ir_n_off_pa: the ramp outputs' current with en = 0, 20 us before en.
* pA currents need the tolerances set below (ngspice's 1 pA abstol would swamp them).

.param tr=1u ten=6u enop=1
VDD vdds 0 DC {vdd} PWL(0 0 {tr} {vdd})
RVDD vdds vdda 1
VREF vrefs 0 {vref}
RREF vrefs vrefa 100
* VCM = VDD/2, as the benches give it
ECM vcms 0 vdds 0 0.5
VCMM vcms vcmm 0
RCM vcmm vcma 100
* en: a logic level from VDD, rising at ten
VENC enc 0 DC {enop} PWL(0 0 {ten} 0 {ten+1n} 1)
BEN en 0 V = v(vdda)*v(enc)

Xb en vrefa vcma vg vstp vstn irp irn ibp ibn vdda 0 testbias

* ramp currents into the virtual grounds, held at 0.2 V
VGH vgh 0 0.2
VIRP vgh irp 0
VIRN irn vgh 0
* opamp biases into diode-connected PMOS, as in the ramp generators
VIBP ibpl ibp 0
XLP ibpl ibpl vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VIBN ibnl ibn 0
XLN ibnl ibnl vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* C_R's plates and vg's load
CSP vstp 0 10p
CSN vstn 0 10p
CVG vg 0 3p

.control
option gmin=1e-15 abstol=1e-15 vntol=1e-9 reltol=1e-6
set bad = 0

* ---- operating point, en = 1 (its values are kept as variables: vectors stay with their plot)
op
let vsup = v(vdds)
let irp_pa = i(VIRP)*1e12
let irn_pa = i(VIRN)*1e12
let ib_ua = (i(VIBP) + i(VIBN))/2*1e6
let vstp_err_mv = (v(vstp) - (v(vcma) - 0.525*v(vrefa)))*1e3
let vstn_err_mv = (v(vstn) - (v(vcma) + 0.525*v(vrefa)))*1e3
set f_vg = $&v(vg)
set f_vstp = $&v(vstp)
set f_vstn = $&v(vstn)
set f_irp = $&i(VIRP)
set f_irn = $&i(VIRN)
set f_ibp = $&i(VIBP)
set f_ibn = $&i(VIBN)
set vcmop = $&v(vcma)
set vsupop = $&vsup
let opmin = irp_pa
if irn_pa lt opmin
  let opmin = irn_pa
end
if ib_ua lt opmin
  let opmin = ib_ua
end
let vgop = v(vg)*10
if vgop lt opmin
  let opmin = vgop
end
if opmin lt 1
  echo measurement failed: the operating point is not the working state
  set bad = 1
end
echo ir_p_pa = $&irp_pa
echo ir_n_pa = $&irn_pa
echo ib_ua = $&ib_ua
echo vg_v = $f_vg
echo vstp_v = $f_vstp
echo vstn_v = $f_vstn
echo vstp_err_mv = $&vstp_err_mv
echo vstn_err_mv = $&vstn_err_mv

* ---- ramp currents against VDD (+-1 mV about the corner's) and against their drains (+-10 mV)
let vlo = vsup - 1e-3
let vhi = vsup + 1.01e-3
dc VDD $&vlo $&vhi 1e-3
let np = length(i(VIRP))
if np ne 3
  echo measurement failed: VDD sweep has $&np points
  set bad = 1
else
  let spp = (i(VIRP)[2] - i(VIRP)[0])/(2*i(VIRP)[1])*1e6
  let spn = (i(VIRN)[2] - i(VIRN)[0])/(2*i(VIRN)[1])*1e6
  let svdd = abs(spp)
  if abs(spn) gt svdd
    let svdd = abs(spn)
  end
  echo ir_p_vdd_ppm_per_mv = $&spp
  echo ir_n_vdd_ppm_per_mv = $&spn
  echo ir_vdd_ppm_per_mv = $&svdd
end
dc VGH 0.19 0.2101 0.01
let nd = length(i(VIRP))
if nd ne 3
  echo measurement failed: drain sweep has $&nd points
  set bad = 1
else
  let sdp = (i(VIRP)[2] - i(VIRP)[0])/(0.02*i(VIRP)[1])*100
  let sdn = (i(VIRN)[2] - i(VIRN)[0])/(0.02*i(VIRN)[1])*100
  echo ir_p_drain_pct_per_v = $&sdp
  echo ir_n_drain_pct_per_v = $&sdn
end

* ---- start-up after VDD ramps of 1 us and 1 ms; off power before en in the 1 ms one
set tsu = 0
set poff = -1
foreach ramp 1u 1m
  alterparam tr = $ramp
  if $ramp = 1u
    alterparam ten = 6u
    set t_en = 6e-6
  else
    alterparam ten = 1.025m
    set t_en = 1.025e-3
  end
  reset
  let tstop = $t_en + 40e-6
  let tmax = 20e-9
  tran $&tmax $&tstop 0 $&tmax
  if $ramp = 1m
    * |power| of each source, summed (a source that takes power back is not credited)
    let pvdd = v(vdds)*(-i(VDD))
    let pref = v(vrefs)*(-i(VREF))
    let pcm = v(vcms)*i(VCMM)
    let tp0 = $t_en - 20e-6
    meas tran off_vdd_w avg pvdd from=$&tp0 to=$t_en
    meas tran off_vref_w avg pref from=$&tp0 to=$t_en
    meas tran off_vcm_w avg pcm from=$&tp0 to=$t_en
    * the ramp outputs' leakage with en = 0 (junctions and off channels at vg's level)
    meas tran irp_off find i(VIRP) at=$&tp0
    meas tran irn_off find i(VIRN) at=$&tp0
    let irp_off_pa = irp_off*1e12
    let irn_off_pa = irn_off*1e12
    echo ir_p_off_pa = $&irp_off_pa
    echo ir_n_off_pa = $&irn_off_pa
    let pnw = (abs(off_vdd_w) + abs(off_vref_w) + abs(off_vcm_w))*1e9
    set poff = $&pnw
  end
  let tlast = 0
  foreach sig vg vstp vstn irp irn ibp ibn
    if $sig = vg
      let x = v(vg)
      let fin = $f_vg
      let off = 0
    end
    if $sig = vstp
      let x = v(vstp)
      let fin = $f_vstp
      let off = $vcmop
    end
    if $sig = vstn
      let x = v(vstn)
      let fin = $f_vstn
      let off = $vcmop
    end
    if $sig = irp
      let x = i(VIRP)
      let fin = $f_irp
      let off = 0
    end
    if $sig = irn
      let x = i(VIRN)
      let fin = $f_irn
      let off = 0
    end
    if $sig = ibp
      let x = i(VIBP)
      let fin = $f_ibp
      let off = 0
    end
    if $sig = ibn
      let x = i(VIBN)
      let fin = $f_ibn
      let off = 0
    end
    let band = 0.1*abs(fin - off)
    let after = time ge $t_en
    let outb = abs(x - fin) gt band
    let tout = vecmax(time*after*outb) - $t_en
    let xend = x[length(x) - 1]
    let endrel = abs(xend - fin)/abs(fin - off)
    if endrel gt 0.01
      echo measurement failed: $sig ends $&endrel of its move away from the operating point, ramp $ramp
      set bad = 1
    end
    if tout gt tlast
      let tlast = tout
    end
    let tus = tout*1e6
    echo startup_$sig ramp $ramp: $&tus us
  end
  let tl = tlast*1e6
  if tl gt $tsu
    set tsu = $&tl
  end
end

if $poff lt 0
  echo measurement failed: no off power
  set bad = 1
end
if $bad = 0
  echo startup_us = $tsu
  echo off_power_nw = $poff
else
  echo a measurement failed: no row figure printed
end
.endc
.end
