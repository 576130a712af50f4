Nakvel selftest deck: one conversion of the whole converter from its own ramps
* The converter (nakvel_core, logic in d_cosim) with test = 1 and no source on its
* input pins but their 1 pF of pad: each pin is driven by its ramp generator through
* the test switch alone. As in the self-test, the bias and the ramps start off (the
* operating point is normal operation's), are enabled, held in reset while the bias
* starts (C_R charged to vst - vg) and released, and the output starts at vst. Here
* vst is the deck's preset, VCM +- vd/2 a side, from sources of its own in place of
* the bias's start levels, and the deck drives en and rst itself, since the logic's
* sequence (ten, trst: three conversions of reset) is the logic bench's part; the
* logic's ten and trst drive nothing here. A pA ramp moves 2.7 uV a side in a
* conversion, so one conversion is read: the first after the converter's reset,
* sampled at r(4) = 7.25 us (the top plates open) and read at r(0) of the next, 10.25
* us. benches/selftest.py sets rng and vd (in the range's LSB) for each run.
.include $ROOT/ip/nakvel.spice

.param rng=0 vdlsb=0
.param lsb={(1+rng)/1024}
.param vd={vdlsb*lsb}
.csparam rng={rng}
.csparam vdlsb={vdlsb}
.csparam vd={vd}

* supplies and references through real source impedances (architecture.md section 5)
VVDD vdds 0 {vdd}
RVDD vdds vdd 1
VVREF vrefs 0 {vref}
RVREF vrefs vref 100
VVCM vcms 0 {vdd/2}
RVCM vcms vcm 100

* clock from 0; reset released at 6.1875 us, between a falling and a rising edge, once
* the ramps run and their test switches have closed; the range pin as the run's range and the test pin high throughout
VCK ck1 0 PULSE(0 {vdd} 0 0.5n 0.5n 124.5n 250n)
RCK ck1 clk 100
VRST rsts 0 PWL(0 0 6.1875u 0 6.1880u {vdd})
RRST rsts rst_n 100
VRNG rngs 0 {rng*vdd}
RRNG rngs rng 100
VTST tsts 0 {vdd}
RTST tsts test 100

* the input pins: the pad's 1 pF alone (the tester's source is off in self-test)
CIP vinp 0 1p
CIN vinn 0 1p

XDUT vinp vinn vcm vref 0 vdd 0 clk rst_n rng test d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc
+ lten ltrst nakvel_core
* the self-test's blocks as the macro wires them: enabled at 10 ns, held in reset until
* 3.5 us, each ramp's start level the preset. A ramp closes its test switch 1.86 us
* after its release (5.36 us; at tt, this deck), 1 us before the first track starts.
* The bias is then not wholly settled (within 10 % at 4.3 us at tt, testbias bench):
* vg's last move shifts both pins alike, which the differential does not see.
VEN ens 0 PWL(0 0 10n 0 10.5n {vdd})
REN ens en 100
VRS rss 0 PWL(0 {vdd} 3.5u {vdd} 3.5005u 0)
RRS rss rst 100
VSTP vsp 0 {vdd/2+vd/2}
VSTN vsn 0 {vdd/2-vd/2}
XTB en vref vcm vg vstp vstn irp irn ibp ibn vdd 0 testbias
XRP vinp vg vsp irp ibp rst en vdd 0 rampgen
XRN vinn vg vsn irn ibn rst en vdd 0 rampgen
XWIP irp 0 cparasitic c=20f
XWIN irn 0 cparasitic c=20f

.save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vinp) v(vinn) v(eoc)
.save v(irp) v(irn) v(xrp.b) v(xrn.b) v(en) v(rst)

.control
option trtol=3
set xtrtol=3
tran 5n 10.3u 0 0.5n
rusage traniter tranpoints rejected
let tend = time[length(time)-1]
if tend < 10.29u
  echo "ERROR: transient stopped at $&tend"
  quit 1
end
* the sampled differential, at the sampling instant r(4), where the top plates open
meas tran vps find v(vinp) at=7.25u
meas tran vns find v(vinn) at=7.25u
* the pins at the conversion's r(0), against the preset and the sampled value
meas tran vp0 find v(vinp) at=6.25u
meas tran vn0 find v(vinn) at=6.25u
meas tran q9 find v(d9) at=10.25u
meas tran q8 find v(d8) at=10.25u
meas tran q7 find v(d7) at=10.25u
meas tran q6 find v(d6) at=10.25u
meas tran q5 find v(d5) at=10.25u
meas tran q4 find v(d4) at=10.25u
meas tran q3 find v(d3) at=10.25u
meas tran q2 find v(d2) at=10.25u
meas tran q1 find v(d1) at=10.25u
meas tran q0 find v(d0) at=10.25u
let code = 512*(q9 gt 0.5) + 256*(q8 gt 0.5) + 128*(q7 gt 0.5) + 64*(q6 gt 0.5) + 32*(q5 gt 0.5) + 16*(q4 gt 0.5) + 8*(q3 gt 0.5) + 4*(q2 gt 0.5) + 2*(q1 gt 0.5) + (q0 gt 0.5)
let lsbv = (1 + rng)/1024
let vsamp = vps - vns
let ideal = vsamp/lsbv + 511.5
let err = abs(code - ideal)
let vr0 = vp0 - vn0
echo "preset_v = $&vd"
echo "at_r0_v = $&vr0"
echo "sampled_v = $&vsamp"
echo "ideal_code = $&ideal"
echo "code = $&code"
echo "code_err_lsb = $&err"
.endc
.end
