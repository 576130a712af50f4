Nakvel convert deck, low-range part: conversions 0-10 of the whole converter
* Each input is the centre of its code, VIND = (code - 511.5)*LSB (LSB = 1 V/1024),
* and changes 2 us before its conversion's r(0), while the previous conversion's
* segments are open. benches/converter.py runs this deck beside benches/convert_full.sp.
.include $ROOT/ip/nakvel.spice

* supplies and references through real source impedances (architecture.md section 5)
VVDD vdds 0 {vdd}
RVDD vdds vdd 1
VVREF vrefs 0 {vref}
RVREF vrefs vref 100
VVCM vcms 0 {vdd/2}
RVCM vcms vcm 100

* clock from 0; reset released at 1.1875 us, between a falling and a rising edge;
* the range pin held low
VCK ck1 0 PULSE(0 {vdd} 0 0.5n 0.5n 124.5n 250n)
RCK ck1 clk 100
VRST rsts 0 PWL(0 0 1.1875u 0 1.1880u {vdd})
RRST rsts rst_n 100
VRNG rngs 0 0
RRNG rngs rng 100
* the self-test pin held low: normal operation, the ramps off
VTST tsts 0 0
RTST tsts test 100

* inputs: VCM +- VIND/2, each through 100 ohm with 1 pF to ground
.param vi0=0.184082031   $ low 700: straight out of reset (R6)
.param vi1=-0.498535156   $ low 1; 1-8 beside every major transition and both ends (R1)
.param vi2=-0.250488281   $ low 255
.param vi3=-0.249511719   $ low 256
.param vi4=-0.000488281   $ low 511
.param vi5=0.000488281   $ low 512
.param vi6=0.249511719   $ low 767
.param vi7=0.250488281   $ low 768
.param vi8=0.498535156   $ low 1022
.param vi9=0.525000000   $ 5 % beyond the low range: 1023, top plate driven below 0 V (R4)
.param vi10=-0.206542969   $ low 300: right after the overrange (R4)

VSIP sinp 0 PWL(
+ 0u {vdd/2+vi0/2} 3.25u {vdd/2+vi0/2} 3.26u {vdd/2+vi1/2} 7.25u {vdd/2+vi1/2}
+ 7.26u {vdd/2+vi2/2} 11.25u {vdd/2+vi2/2} 11.26u {vdd/2+vi3/2} 15.25u {vdd/2+vi3/2}
+ 15.26u {vdd/2+vi4/2} 19.25u {vdd/2+vi4/2} 19.26u {vdd/2+vi5/2} 23.25u {vdd/2+vi5/2}
+ 23.26u {vdd/2+vi6/2} 27.25u {vdd/2+vi6/2} 27.26u {vdd/2+vi7/2} 31.25u {vdd/2+vi7/2}
+ 31.26u {vdd/2+vi8/2} 35.25u {vdd/2+vi8/2} 35.26u {vdd/2+vi9/2} 39.25u {vdd/2+vi9/2}
+ 39.26u {vdd/2+vi10/2})
VSIN sinn 0 PWL(
+ 0u {vdd/2-vi0/2} 3.25u {vdd/2-vi0/2} 3.26u {vdd/2-vi1/2} 7.25u {vdd/2-vi1/2}
+ 7.26u {vdd/2-vi2/2} 11.25u {vdd/2-vi2/2} 11.26u {vdd/2-vi3/2} 15.25u {vdd/2-vi3/2}
+ 15.26u {vdd/2-vi4/2} 19.25u {vdd/2-vi4/2} 19.26u {vdd/2-vi5/2} 23.25u {vdd/2-vi5/2}
+ 23.26u {vdd/2-vi6/2} 27.25u {vdd/2-vi6/2} 27.26u {vdd/2-vi7/2} 31.25u {vdd/2-vi7/2}
+ 31.26u {vdd/2-vi8/2} 35.25u {vdd/2-vi8/2} 35.26u {vdd/2-vi9/2} 39.25u {vdd/2-vi9/2}
+ 39.26u {vdd/2-vi10/2})
RIP sinp vinp 100
CIP vinp 0 1p
RIN sinn vinn 100
CIN vinn 0 1p

XDUT vinp vinn vcm vref 0 vdd 0 clk rst_n rng test d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc nakvel

.save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(eoc) v(vdds) v(vrefs) v(vcms)
.save i(VVDD) i(VVREF) i(VVCM) v(xdut.xcore.topp) v(xdut.xcore.topn) v(xdut.xcore.vmid) v(clk) v(vref) v(vcm)

.control
* trtol 3 for this deck alone (xtrtol: d_cosim's A devices keep trtol 1 without it),
* about 25 % fewer iterations than trtol 1 (doc/design-notes.md).
option trtol=3
set xtrtol=3
tran 5n 45.3u 0 0.5n
rusage traniter tranpoints rejected
let tend = time[length(time)-1]
if tend < 45.29u
  echo "ERROR: transient stopped at $&tend"
  quit 1
end
* read times: r(0) of the next conversion (d holds from f(15) to the next f(15))
compose tread values 5.25u 9.25u 13.25u 17.25u 21.25u 25.25u 29.25u 33.25u 37.25u 41.25u 45.25u
compose cideal values 700 1 255 256 511 512 767 768 1022 1023 300
let worst = 0
let k = 0
while k < 11
  if cideal[k] lt 1500
    let t = tread[k]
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
    let ideal = cideal[k]
    let e = abs(code - ideal)
    echo "conversion $&k: code $&code, ideal $&ideal"
    if k ge 1 and k le 8
      let kc = k - 1
      echo "centre_low_$&kc = $&code"
    end
    if e > worst
      let worst = e
    end
  end
  let k = k + 1
end
echo "code_error_low_lsb = $&worst"
* power over conversions 1-8: steady, low range, both boosters switching
meas tran ivdd avg i(VVDD) from=5.25u to=37.25u
meas tran ivref avg i(VVREF) from=5.25u to=37.25u
meas tran ivcm avg i(VVCM) from=5.25u to=37.25u
meas tran vsup avg v(vdds) from=5.25u to=37.25u
meas tran vrsup avg v(vrefs) from=5.25u to=37.25u
meas tran vcsup avg v(vcms) from=5.25u to=37.25u
let pvdd = -1e6*vsup*ivdd
let pvref = -1e6*vrsup*ivref
let pvcm = -1e6*vcsup*ivcm
let ptot = pvdd + pvref + pvcm
echo "power parts (uW): vdd $&pvdd, vref $&pvref, vcm $&pvcm"
echo "power_uw = $&ptot"
* VMID's mean deviation from VREF/2 of the source over conversions 1-8; a measure
* that finds nothing keeps its sentinel and stops the deck
let vmavg = -1e9
let vravg = -1e9
meas tran vmavg avg v(xdut.xcore.vmid) from=5.25u to=37.25u
meas tran vravg avg v(vrefs) from=5.25u to=37.25u
if vmavg lt -1e8 or vravg lt -1e8
  echo "ERROR: the VMID or VREF average found no data"
  quit 1
end
let dev = 1e3*(vmavg - vravg/2)
echo "vmid_dev_low_mv = $&dev"
* the levels the model takes, averaged over the same conversions 1-8: VREF and VCM
* at the pins (after their sources' 100 ohm), VMID at its node
let vrpin = -1e9
let vcpin = -1e9
meas tran vrpin avg v(vref) from=5.25u to=37.25u
meas tran vcpin avg v(vcm) from=5.25u to=37.25u
if vrpin lt -1e8 or vcpin lt -1e8
  echo "ERROR: the VREF or VCM pin average found no data"
  quit 1
end
echo "vref_low_v = $&vrpin"
echo "vcm_low_v = $&vcpin"
echo "vmid_low_v = $&vmavg"

.endc
.end
