Nakvel offset bench: front end, binary search of the input that flips D9, per range
* Up to D9 the nine groups of the LSB half always move together, so their
* bottom plates are one net a side here, driven by one refdrv of the half's
* total size beside C8's own: the same charge and switch strength with 2
* drivers a side in place of 10.
* One run is one mismatch sample, kept across alterparam and reset; within a
* range the input sources are changed with alter, with no reset: the same
* circuit, not parsed again.
.param vind=0 rngsel=0
.csparam vhalf={vdd/2}
* one conversion up to D9, compressed: a DC input needs no long track
.param ton=130n     $ trk rises: the boosters start from their precharged operating point
.param ttrk=200n    $ track: the top switch's Ron*Ctot <= 20 ns at ss_cold, so 10 tau for the plates' kick
.param tset=125n    $ array settling after mid: refdrv tau <= 15 ns at ss_cold, 8 tau
.param tsam={ton+ttrk}        $ tps falls: the sampling instant
.param tmid={tsam+125n}       $ trk, trklo fall at tsam+62.5n, mid rises here
.param tclk={tmid+tset}       $ cclk rises: preamp, then latch
.param tread={tclk+110n}      $ D9 = v(cmpn) read from the latch's held decision
.csparam tread={tread}

VVDD vdds 0 {vdd}
RVDD vdds vdd 1
VVREF vrefs 0 {vref}
RVREF vrefs vref 100
VVCM vcms 0 {vdd/2}
RVCM vcms vcm 100
* inputs: VCM +- VIND/2 through 100 ohm with 1 pF
VSIP sinp 0 {vdd/2+vind/2}
RIP sinp vinp 100
CIP vinp 0 1p
VSIN sinn 0 {vdd/2-vind/2}
RIN sinn vinn 100
CIN vinn 0 1p
* logic-level controls through 100 ohm, 0.5 ns edges
* The top switch's gate doubler charges only while tps is low, so tps is low from 5 ns
* to ton, as in the logic's first conversion after reset (r(0) to f(0)).
VTPS tpss 0 PWL(0 {vdd} 5n {vdd} 5.5n 0 {ton} 0 {ton+0.5n} {vdd} {tsam} {vdd} {tsam+0.5n} 0)
RTPS tpss tps 100
VTRK trks 0 PWL(0 0 {ton} 0 {ton+0.5n} {vdd} {tsam+62.5n} {vdd} {tsam+63n} 0)
RTRK trks trk 100
VTRL trls 0 PWL(0 0 {ton} 0 {ton+0.5n} {vdd*(1-rngsel)} {tsam+62.5n} {vdd*(1-rngsel)} {tsam+63n} 0)
RTRL trls trklo 100
* mid of C8: off in track; mid of the LSB half: on in the full range's track too
VM8 m8s 0 PWL(0 0 {tmid} 0 {tmid+0.5n} {vdd})
RM8 m8s mid8 100
VML mls 0 PWL(0 {vdd*rngsel} {tmid} {vdd*rngsel} {tmid+0.5n} {vdd})
RML mls midl 100
VCC cks 0 PWL(0 0 {tclk} 0 {tclk+0.5n} {vdd} {tclk+125n} {vdd} {tclk+125.5n} 0)
RCC cks cclk 100
VZ zs 0 0
RZ zs z 100

* the front end
XBP vinp trk trklo b8p blp blp blp blp blp blp blp blp blp vdd 0 bootswitch
XBN vinn trk trklo b8n bln bln bln bln bln bln bln bln bln vdd 0 bootswitch
XAP topp b8p blp blp blp blp blp blp blp blp blp 0 cdac_array
XAN topn b8n bln bln bln bln bln bln bln bln bln 0 cdac_array
XWTP topp 0 cparasitic c=150f   $ top-plate trunks, as at the top level
XWTN topn 0 cparasitic c=150f
XTS topp topn vcm tps vdd 0 topswitch
XRM vref 0 vmid vdd 0 refmid
XDP8 b8p z z mid8 vref vmid 0 vdd 0 refdrv size=1
XDPL blp z z midl vref vmid 0 vdd 0 refdrv size=1
XDN8 b8n z z mid8 vref vmid 0 vdd 0 refdrv size=1
XDNL bln z z midl vref vmid 0 vdd 0 refdrv size=1
XPA topp topn pp pn cclk vdd 0 preamp
XLA pp pn cmpp cmpn cclk vdd 0 latch
* the logic's input bridge as the latch's load
CLP cmpp 0 10f
CLN cmpn 0 10f

.save v(cmpn) v(cmpp) v(topp) v(topn)

.control
* vectors made before the first analysis live in the const plot and so
* survive every reset; those made later would be lost with their plot
let misses = 0
let offv = 0
let offmv = 0
let vt = 0
let j = 0
let jlow = 0
let c = 0
let d = 0
let dir = 0
let phase = 0
let run = 0
let span = 0
let step = 0
let lo = 0
let hi = 0
let tend = 0
let dec = 0
let rsel = 0
let tstop = 0
let vp = 0
let vn = 0
let ntran = 0
let restore = 0
while rsel < 2
  alterparam rngsel = $&rsel
  reset
  let span = 32m*(1+rsel)
  let step = span/256
* The search runs on the grid of the binary search of 2*span in 9 halvings
* (low: +-32 mV, 0.125 mV steps; full: +-64 mV, 0.25 mV): input j*step, j in
* -255..255, the ends -256 and 256 taken as deciding 0 and 1 untested. It
* ends with the adjacent pair lo, lo+1 deciding 0 and 1, the threshold
* (lo+0.5)*step: the binary search's answer wherever D9 rises once with the
* input. It starts at a guess c and steps away from it by d, 2d, 4d ... until
* D9 changes, then halves that bracket. Low: c = 0, d = 8 steps (1 mV, the
* order of the comparator's offset sigma); full: the threshold doubles with
* the full range's attenuation and so does the step, so c is the low range's
* lo, d = 1 step. Then the sample is checked against itself, 4 steps below
* and above the threshold found (a search whose comparator were drawn anew
* at each run would miss here).
  let lo = -256
  let hi = 256
  if rsel = 0
    let c = 0
    let d = 8
  else
    let c = jlow
    let d = 1
  end
* phase 0: the guess; 1: stepping out; 2: halving; 3 and 4: the checks
  let phase = 0
  while phase < 5
    let run = 1
    if phase = 0
      let j = c
    end
    if phase = 1
      let j = c + dir*d
      if j le -256
        let lo = -256
        let phase = 2
        let run = 0
      end
      if j ge 256
        let hi = 256
        let phase = 2
        let run = 0
      end
    end
    if phase = 2
      if hi - lo le 1
        let offv = (lo+0.5)*step
        if abs(offv) > 0.98*span
          echo "ERROR: the search ended at its span's edge ($&offv V)"
          quit 1
        end
        let phase = 3
      else
        let j = floor((lo+hi)/2)
        let run = 1
      end
    end
    if phase lt 3
      let vt = j*step
    end
    if phase = 3
      let vt = offv - 4*step
      let run = 1
    end
    if phase = 4
      let vt = offv + 4*step
    end
    if run = 1
      let vp = vhalf + vt/2
      let vn = vhalf - vt/2
      alter vsip dc = $&vp
      alter vsin dc = $&vn
      let tstop = tread + 10n
* A step across the latch's onset of regeneration (its time constant some hundred ps) can
* send Newton to NaN in the kit's unlimited models, so the maximum step is 500 ps.
      tran 5n $&tstop 0 0.5n
      rusage traniter tranpoints rejected
      let ntran = ntran + 1
      let tend = time[length(time)-1]
      if tend lt tstop - 1n
* a numerical stop ("timestep too small"): the same input once more at a
* tenfold tighter reltol after a reset, and a reset after it to restore the
* options (alterparam keeps the range); a second stop is an error
        echo "note: transient stopped at $&tend; repeated at reltol 1e-5"
        reset
        option reltol=1e-5
        alter vsip dc = $&vp
        alter vsin dc = $&vn
        tran 5n $&tstop 0 0.5n
        rusage traniter tranpoints rejected
        let ntran = ntran + 1
        let tend = time[length(time)-1]
        if tend lt tstop - 1n
          echo "ERROR: transient stopped at $&tend"
          quit 1
        end
        let restore = 1
      end
      meas tran dd find v(cmpn) at=$&tread
      meas tran de find v(cmpp) at=$&tread
      if abs(dd - de) lt 0.5
        echo "ERROR: the latch's outputs are not complementary at the read time"
        quit 1
      end
      if restore = 1
        reset
        let restore = 0
      end
      let dec = dd gt de
      if phase = 4
        if dec = 0
          let misses = misses + 1
        end
        let phase = 5
      end
      if phase = 3
        if dec = 1
          let misses = misses + 1
        end
        let phase = 4
      end
      if phase = 2
        if dec = 1
          let hi = j
        else
          let lo = j
        end
      end
      if phase = 1
        if dec = 1
          let hi = j
          if dir = -1
            let d = 2*d
          else
            let phase = 2
          end
        else
          let lo = j
          if dir = 1
            let d = 2*d
          else
            let phase = 2
          end
        end
      end
      if phase = 0
        if dec = 1
          let hi = j
          let dir = -1
        else
          let lo = j
          let dir = 1
        end
        let phase = 1
      end
    end
  end
  let offmv = 1000*offv
  if rsel = 0
    let jlow = lo
    echo "offset_low_mv = $&offmv"
  else
    echo "offset_full_mv = $&offmv"
  end
  let rsel = rsel + 1
end
echo "offset transients: $&ntran"
echo "offset_repeat_misses = $&misses"
.endc
.end
