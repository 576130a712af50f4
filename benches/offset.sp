Nakvel offset bench: front end, binary search of the input that flips D9, per range
* Front end of the converter as in ip/nakvel.spice, less the logic: both
* sides' bootswitch and cdac_array, the topswitch, refmid, preamp and latch.
* Up to D9 the nine groups of the LSB half always move together (all sample,
* or all sit at VMID), so their bottom plates are one net per side here,
* driven by one refdrv of the half's total size (1 = C8's), beside C8's own:
* the same charge and switch strength with 2 drivers a side in place of 10,
* which keeps 30 mismatch samples at three corners inside the time budget. Their logic-level inputs come from sources through 100 ohm with
* 0.5 ns edges, in the sequence of one conversion up to its first decision:
*   0.125 us trk (and trklo in the low range) rise: track (0.5 us: a DC input
*            settles in << 0.1 us through the segments, Ron*C <= 1 ns);
*   0.625 us tps falls (sampling instant); 0.6875 us trk, trklo fall;
*   0.75 us  mid rises on every group; 1.0 us cclk rises: preamp, then latch;
*   1.11 us  the latch's held decision D9 = v(cmpn) is read.
* One signoff run is one mismatch sample, kept across alterparam and reset.
* A 9-step binary search per range (low: +-32 mV, 0.125 mV steps; full:
* +-64 mV, 0.25 mV steps) finds the VIND at which D9 flips: that is the
* input-referred offset. Then the sample is checked against itself: the input
* 0.5 mV (low) / 1 mV (full) below the found threshold must give D9 = 0 and
* as far above it D9 = 1. If the mismatch were drawn anew at each reset, these
* repeats would disagree for most samples (offset_repeat_misses counts them).
* A search that ends at its span's edge is an error, not a figure.
.param vind=0 rngsel=0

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
VTPS tpss 0 PWL(0 {vdd} 0.625u {vdd} 0.6255u 0)
RTPS tpss tps 100
VTRK trks 0 PWL(0 0 0.125u 0 0.1255u {vdd} 0.6875u {vdd} 0.688u 0)
RTRK trks trk 100
VTRL trls 0 PWL(0 0 0.125u 0 0.1255u {vdd*(1-rngsel)} 0.6875u {vdd*(1-rngsel)} 0.688u 0)
RTRL trls trklo 100
* mid of C8: off in track, on from 0.75 us; mid of the LSB half: on in the full range's track too
VM8 m8s 0 PWL(0 0 0.75u 0 0.7505u {vdd})
RM8 m8s mid8 100
VML mls 0 PWL(0 {vdd*rngsel} 0.75u {vdd*rngsel} 0.7505u {vdd})
RML mls midl 100
VCC cks 0 PWL(0 0 1.0u 0 1.0005u {vdd} 1.125u {vdd} 1.1255u 0)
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
let n = 0
let span = 0
let lo = 0
let hi = 0
let tend = 0
let dec = 0
let rsel = 0
while rsel < 2
  alterparam rngsel = $&rsel
  let span = 32m*(1+rsel)
  let lo = -span
  let hi = span
* steps 0-8: the binary search; 9 and 10: the sample checked against itself,
* 4 search steps below and above the threshold found
  let n = 0
  while n < 11
    if n lt 9
      let vt = (lo+hi)/2
    end
    if n = 9
      let offv = (lo+hi)/2
      if abs(offv) > 0.98*span
        echo "ERROR: the search ended at its span's edge ($&offv V)"
        quit 1
      end
      let vt = offv - 4*span/256
    end
    if n = 10
      let vt = offv + 4*span/256
    end
    alterparam vind = $&vt
    reset
    tran 10n 1.12u
    let tend = time[length(time)-1]
    if tend lt 1.119u
* a numerical stop ("timestep too small"): the same sample once more at a
* tenfold tighter reltol; a second stop is an error
      echo "note: transient stopped at $&tend; repeated at reltol 1e-5"
      reset
      option reltol=1e-5
      tran 10n 1.12u
      let tend = time[length(time)-1]
      if tend lt 1.119u
        echo "ERROR: transient stopped at $&tend"
        quit 1
      end
    end
    meas tran dd find v(cmpn) at=1.11u
    meas tran de find v(cmpp) at=1.11u
    if abs(dd - de) lt 0.5
      echo "ERROR: the latch's outputs are not complementary at the read time"
      quit 1
    end
    let dec = dd gt de
    if n lt 9
      if dec = 1
        let hi = vt
      else
        let lo = vt
      end
    end
    if n = 9
      if dec = 1
        let misses = misses + 1
      end
    end
    if n = 10
      if dec = 0
        let misses = misses + 1
      end
    end
    let n = n + 1
  end
  let offmv = 1000*offv
  if rsel = 0
    echo "offset_low_mv = $&offmv"
  else
    echo "offset_full_mv = $&offmv"
  end
  let rsel = rsel + 1
end
echo "offset_repeat_misses = $&misses"
.endc
.end
