Nakvel convert deck, full-range part: the range change, the full range, reset and clock stop
* Conversions 10-21 of the convert decks' sequence, 40 us earlier: conversion 10
* (low 300) comes straight out of reset, RNG rises in conversion 11's track and
* conversion 12 is the first in the full range. Each input is the centre of its
* code, VIND = (code - 511.5)*LSB (LSB = 1 V/1024 low, 2 V/1024 full), and changes
* 2 us before its conversion's r(0). benches/converter.py runs this deck beside
* benches/convert_low.sp.
.include $ROOT/ip/nakvel.spice

* supplies and references through real source impedances (architecture.md section 5)
VVDD vdds 0 {vdd}
RVDD vdds vdd 1
VVREF vrefs 0 {vref}
RVREF vrefs vref 100
VVCM vcms 0 {vdd/2}
RVCM vcms vcm 100

* clock: 172 cycles, then stopped low (RST_N is low then, the only time it may), restarted at 46 us
VCK1 ck1 0 PULSE(0 {vdd} 0 0.5n 0.5n 124.5n 250n 172)
VCK2 cks ck1 PULSE(0 {vdd} 46u 0.5n 0.5n 124.5n 250n)
RCK cks clk 100
* reset: released at 1.1875 us, between a falling and a rising edge; falls at 42.85 us
* (mid conversion 20); released again at 46.6875 us, 3 cycles after the clock restarts
VRST rsts 0 PWL(0 0 1.1875u 0 1.1880u {vdd} 42.85u {vdd} 42.8505u 0 46.6875u 0 46.688u {vdd})
RRST rsts rst_n 100
* range pin: low range, rising in the track of conversion 11 (5.75 us)
VRNG rngs 0 PWL(0 0 5.75u 0 5.7505u {vdd})
RRNG rngs rng 100
* the self-test pin held low: normal operation, the ramps off
VTST tsts 0 0
RTST tsts test 100

* inputs: VCM +- VIND/2, each through 100 ohm with 1 pF to ground
.param vi10=-0.206542969   $ low 300: straight out of reset (R6)
.param vi11=0.086425781   $ low 600: RNG rises in its track; converts in the range registered at r(0) (R3)
.param vi12=-0.997070312   $ full 1
.param vi13=-0.500976562   $ full 255
.param vi14=-0.499023438   $ full 256
.param vi15=-0.000976562   $ full 511
.param vi16=0.000976562   $ full 512
.param vi17=0.499023438   $ full 767
.param vi18=0.500976562   $ full 768
.param vi19=0.997070312   $ full 1022
.param vi20=0.100000000   $ cut by RST_N mid-conversion: not judged
.param vi21=-0.217773438   $ full 400: the first after the clock restarts (R6)

VSIP sinp 0 PWL(
+ 0u {vdd/2+vi10/2} 3.25u {vdd/2+vi10/2} 3.26u {vdd/2+vi11/2} 7.25u {vdd/2+vi11/2}
+ 7.26u {vdd/2+vi12/2} 11.25u {vdd/2+vi12/2} 11.26u {vdd/2+vi13/2} 15.25u {vdd/2+vi13/2}
+ 15.26u {vdd/2+vi14/2} 19.25u {vdd/2+vi14/2} 19.26u {vdd/2+vi15/2} 23.25u {vdd/2+vi15/2}
+ 23.26u {vdd/2+vi16/2} 27.25u {vdd/2+vi16/2} 27.26u {vdd/2+vi17/2} 31.25u {vdd/2+vi17/2}
+ 31.26u {vdd/2+vi18/2} 35.25u {vdd/2+vi18/2} 35.26u {vdd/2+vi19/2} 39.25u {vdd/2+vi19/2}
+ 39.26u {vdd/2+vi20/2} 44u {vdd/2+vi20/2} 44.01u {vdd/2+vi21/2})
VSIN sinn 0 PWL(
+ 0u {vdd/2-vi10/2} 3.25u {vdd/2-vi10/2} 3.26u {vdd/2-vi11/2} 7.25u {vdd/2-vi11/2}
+ 7.26u {vdd/2-vi12/2} 11.25u {vdd/2-vi12/2} 11.26u {vdd/2-vi13/2} 15.25u {vdd/2-vi13/2}
+ 15.26u {vdd/2-vi14/2} 19.25u {vdd/2-vi14/2} 19.26u {vdd/2-vi15/2} 23.25u {vdd/2-vi15/2}
+ 23.26u {vdd/2-vi16/2} 27.25u {vdd/2-vi16/2} 27.26u {vdd/2-vi17/2} 31.25u {vdd/2-vi17/2}
+ 31.26u {vdd/2-vi18/2} 35.25u {vdd/2-vi18/2} 35.26u {vdd/2-vi19/2} 39.25u {vdd/2-vi19/2}
+ 39.26u {vdd/2-vi20/2} 44u {vdd/2-vi20/2} 44.01u {vdd/2-vi21/2})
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
tran 5n 50.8u 0 0.5n
rusage traniter tranpoints rejected
let tend = time[length(time)-1]
if tend < 50.79u
  echo "ERROR: transient stopped at $&tend"
  quit 1
end
* read times: r(0) of the next conversion (d holds from f(15) to the next f(15));
* ideal 2000 marks conversion 20, cut by reset and not judged (a negative
* number would merge with the one before it in compose)
compose tread values 5.25u 9.25u 13.25u 17.25u 21.25u 25.25u 29.25u 33.25u 37.25u 41.25u 0 50.75u
compose cideal values 300 600 1 255 256 511 512 767 768 1022 2000 400
let worst = 0
let k = 0
while k < 12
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
    let kk = k + 10
    echo "conversion $&kk: code $&code, ideal $&ideal"
    if k ge 2 and k le 9
      let kc = k - 2
      echo "centre_full_$&kc = $&code"
    end
    if e > worst
      let worst = e
    end
  end
  let k = k + 1
end
echo "code_error_full_lsb = $&worst"
* VMID's mean deviation from VREF/2 of the source over the full range's steady
* conversions, 13-19 (after the first full-range one); a measure that finds nothing
* keeps its sentinel and stops the deck
let vmavg = -1e9
let vravg = -1e9
meas tran vmavg avg v(xdut.xcore.vmid) from=13.25u to=41.25u
meas tran vravg avg v(vrefs) from=13.25u to=41.25u
if vmavg lt -1e8 or vravg lt -1e8
  echo "ERROR: the VMID or VREF average found no data"
  quit 1
end
let dev = 1e3*(vmavg - vravg/2)
echo "vmid_dev_full_mv = $&dev"
* the levels the model takes, averaged over the same steady conversions 13-19: VREF
* and VCM at the pins (after their sources' 100 ohm), VMID at its node
let vrpin = -1e9
let vcpin = -1e9
meas tran vrpin avg v(vref) from=13.25u to=41.25u
meas tran vcpin avg v(vcm) from=13.25u to=41.25u
if vrpin lt -1e8 or vcpin lt -1e8
  echo "ERROR: the VREF or VCM pin average found no data"
  quit 1
end
echo "vref_full_v = $&vrpin"
echo "vcm_full_v = $&vcpin"
echo "vmid_full_v = $&vmavg"
.endc
.end
