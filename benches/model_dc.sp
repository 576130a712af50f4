Nakvel model bench, DC conversions: the convert bench's eight inputs of one range
* The convert bench's inputs (benches/convert_low.sp, benches/convert_full.sp),
* conversions 1-8 (low) or 12-19 (full): the centres of codes 1, 255, 256, 511,
* 512, 767, 768 and 1022, VIND = (code - 511.5)*LSB. The range is set before reset
* and held, so every conversion uses it. Run by model/bench.py, which sets rng; the
* same sources as convert.
.include $ROOT/ip/nakvel.spice
.param rng=0
.param lsb={(1+rng)/1024}
.param vi1={(1-511.5)*lsb} vi2={(255-511.5)*lsb} vi3={(256-511.5)*lsb} vi4={(511-511.5)*lsb}
.param vi5={(512-511.5)*lsb} vi6={(767-511.5)*lsb} vi7={(768-511.5)*lsb} vi8={(1022-511.5)*lsb}

VVDD vdds 0 {vdd}
RVDD vdds vdd 1
VVREF vrefs 0 {vref}
RVREF vrefs vref 100
VVCM vcms 0 {vdd/2}
RVCM vcms vcm 100
VCK ck1 0 PULSE(0 {vdd} 0 0.5n 0.5n 124.5n 250n)
RCK ck1 clk 100
* reset released at 1.1875 us, between a falling and a rising edge: r(0) of
* conversion k at 1.25 + 4k us, its code read at 5.25 + 4k us
VRST rsts 0 PWL(0 0 1.1875u 0 1.1880u {vdd})
RRST rsts rst_n 100
VRNG rngs 0 {rng*vdd}
RRNG rngs rng 100
* each input changes 2 us before its conversion's r(0)
VSIP sinp 0 PWL(
+ 0u {vdd/2+vi1/2} 3.25u {vdd/2+vi1/2} 3.26u {vdd/2+vi2/2} 7.25u {vdd/2+vi2/2}
+ 7.26u {vdd/2+vi3/2} 11.25u {vdd/2+vi3/2} 11.26u {vdd/2+vi4/2} 15.25u {vdd/2+vi4/2}
+ 15.26u {vdd/2+vi5/2} 19.25u {vdd/2+vi5/2} 19.26u {vdd/2+vi6/2} 23.25u {vdd/2+vi6/2}
+ 23.26u {vdd/2+vi7/2} 27.25u {vdd/2+vi7/2} 27.26u {vdd/2+vi8/2})
VSIN sinn 0 PWL(
+ 0u {vdd/2-vi1/2} 3.25u {vdd/2-vi1/2} 3.26u {vdd/2-vi2/2} 7.25u {vdd/2-vi2/2}
+ 7.26u {vdd/2-vi3/2} 11.25u {vdd/2-vi3/2} 11.26u {vdd/2-vi4/2} 15.25u {vdd/2-vi4/2}
+ 15.26u {vdd/2-vi5/2} 19.25u {vdd/2-vi5/2} 19.26u {vdd/2-vi6/2} 23.25u {vdd/2-vi6/2}
+ 23.26u {vdd/2-vi7/2} 27.25u {vdd/2-vi7/2} 27.26u {vdd/2-vi8/2})
RIP sinp vinp 100
CIP vinp 0 1p
RIN sinn vinn 100
CIN vinn 0 1p

XDUT vinp vinn vcm vref 0 vdd 0 clk rst_n rng d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc nakvel

.save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vref) v(vcm) v(xdut.vmid)

.control
* trtol 3 for this deck alone (xtrtol: d_cosim's A devices keep trtol 1 without it),
* about 25 % fewer iterations than trtol 1 (doc/design-notes.md).
option trtol=3
set xtrtol=3
tran 5n 33.3u 0 25n
rusage traniter tranpoints rejected
let tend = time[length(time)-1]
if tend < 33.29u
  echo "ERROR: transient stopped at $&tend"
  quit 1
end
let k = 0
while k < 8
  let t = 5.25u + k*4u
  meas tran q9 find v(d9) at=$&t
  meas tran q8 find v(d8) at=$&t
  meas tran q7 find v(d7) at=$&t
  meas tran q6 find v(d6) at=$&t
  meas tran q5 find v(d5) at=$&t
  meas tran q4 find v(d4) at=$&t
  meas tran q3 find v(d3) at=$&t
  meas tran q2 find v(d2) at=$&t
  meas tran q1 find v(d1) at=$&t
  meas tran q0 find v(d0) at=$&t
  let code = 512*(q9 gt 0.5) + 256*(q8 gt 0.5) + 128*(q7 gt 0.5) + 64*(q6 gt 0.5) + 32*(q5 gt 0.5) + 16*(q4 gt 0.5) + 8*(q3 gt 0.5) + 4*(q2 gt 0.5) + 2*(q1 gt 0.5) + (q0 gt 0.5)
  echo "dc_code_$&k = $&code"
  let k = k + 1
end
* the levels the model takes: averages over the eight conversions
meas tran vref_pin avg v(vref) from=1.25u to=33.25u
meas tran vcm_pin avg v(vcm) from=1.25u to=33.25u
meas tran vmid_node avg v(xdut.vmid) from=1.25u to=33.25u
echo "vref_v = $&vref_pin"
echo "vcm_v = $&vcm_pin"
echo "vmid_v = $&vmid_node"
.endc
.end
