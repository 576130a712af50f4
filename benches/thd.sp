Nakvel thd deck: THD of the sampled-and-held signal, both sides' sampling path
* A held sample every 4 us, the converter's own 16 cycles of 250 ns: track
* from f(0) to f(4), the sampling instant at r(4), mid on at r(5), read at
* r(16) - 20 ns; r(16) is the next sample's r(0). The record starts after
* nsettle samples that are not recorded, once VMID has settled; the deck prints
* VMID at every sample's read instant and its drift over the record.
* The preamp's input is the top plates' load. Its tail floats while its clock
* is low and drifts by leakage with tau about 36 us (tt): the halves read
* -108.9 and -111.4 dBc at tt (full range, extracted array). As
* in the converter, the preamp runs a window each sample, on a residue near
* zero: r(1)..f(1), while the top switch holds both plates at VCM, so its state
* at the sampling instant repeats. (A window at r(15) on the held signal itself
* left a state that followed the signal into the next sample: -97 dBc at tt.)
* The window costs a third harmonic: -94 dBc at tt in both ranges and on both
* netlists, against -110 with the clock held low (doc/design-notes.md).

.param rng=1                 $ 1: full range (C8 samples, LSB half at VMID); 0: low range
.param per=4u t0=0.5u
* 30 cycles in 64 samples: 117.19 kHz; each half is a coherent record of its own
* (15 cycles in 32 samples, harmonics 2..9 on bins 2, 13, 4, 11, 6, 9, 8, 7), so a
* start-up effect shows as a difference between the halves (the model's copies: one half)
.param nsam=64 ncyc=30
* VMID's divider (200 kohm, 12 pF) settles with tau 2.4 us: 8 samples are 13 tau
.param nsettle=8
.param fin={ncyc/(nsam*per)}
.csparam nsam={nsam}
.csparam ncyc={ncyc}
.csparam nsettle={nsettle}
.csparam per={per}
.csparam t0={t0}
.param amp={0.5*pwr(10, -1/20)*(1+rng)/2}   $ -1 dBFS a side around VCM

* supplies through their source impedances (architecture section 5)
VDD vdds 0 {vdd}
RVDD vdds vdd 1
VREF vrefs 0 {vref}
RVREF vrefs vref 100
VCM vcms 0 {vdd/2}
RVCM vcms vcm 100

* inputs: each side through 100 ohm with 1 pF to ground
VIP ips 0 sin({vdd/2} {amp} {fin} 0 0 10)
RIP ips pvin 100
CIP pvin 0 1p
VIN ins 0 sin({vdd/2} {-amp} {fin} 0 0 10)
RIN ins nvin 100
CIN nvin 0 1p

* logic-level controls: pulses through 100 ohm, 0.5 ns edges, period per
* tps: high from r(0) to r(4)
VTPS tpss 0 pulse(0 {vdd} {t0} 0.5n 0.5n 999.5n {per})
RTPS tpss tps 100
* trk: high from f(0) to f(4)
VTRK trks 0 pulse(0 {vdd} {t0+125n} 0.5n 0.5n 999.5n {per})
RTRK trks trk 100
* trklo: as trk in the low range, 0 in the full range
VTRL trls 0 pulse(0 {vdd*(1-rng)} {t0+125n} 0.5n 0.5n 999.5n {per})
RTRL trls trklo 100
* mid of C8's drivers: off from r(0) to r(5)
VMD8 md8s 0 pulse({vdd} 0 {t0} 0.5n 0.5n 1249.5n {per})
RMD8 md8s mid8 100
* mid of the LSB half's drivers: as C8's in the low range, on in the full range
VMDL mdls 0 pulse({vdd} {vdd*rng} {t0} 0.5n 0.5n 1249.5n {per})
RMDL mdls midl 100
* up, dn of every driver: held low
VLO los 0 0
RLO los lo 100

* the sampling path, side P (vinp -> topp) and side N (vinn -> topn)
XBP pvin trk trklo pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 pbd vdd 0 bootswitch
XBN nvin trk trklo nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 nbd vdd 0 bootswitch
* the production self-test off (en = 0), as in normal operation: each input pin carries its
* ramp's test switch, open, with its far side o at vss, where the ramp's off tie (R1, XOO)
* holds it; its junctions and leakage load the pin. The ramps' and the bias's other devices
* touch no pin and are left out (they were 40 % of this deck's device evaluations); the
* convert decks carry the whole macro, self-test included.
XTSP 0 0 pvin vdd 0 rampgen_tswitch
XTSN 0 0 nvin vdd 0 rampgen_tswitch
XCP topp pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 pbd 0 cdac_array
XCN topn nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 nbd 0 cdac_array
XWTP topp 0 cparasitic c=150f   $ top-plate trunks, as at the top level
XWTN topn 0 cparasitic c=150f
XTS topp topn vcm tps vdd 0 topswitch
XRM vref 0 vmid vdd 0 refmid
* bottom-plate drivers, size = the group's units / 256
XD8P pb8 lo lo mid8 vref vmid 0 vdd 0 refdrv size=1
XD7P pb7 lo lo midl vref vmid 0 vdd 0 refdrv size=0.5
XD6P pb6 lo lo midl vref vmid 0 vdd 0 refdrv size=0.25
XD5P pb5 lo lo midl vref vmid 0 vdd 0 refdrv size=0.125
XD4P pb4 lo lo midl vref vmid 0 vdd 0 refdrv size=0.0625
XD3P pb3 lo lo midl vref vmid 0 vdd 0 refdrv size=0.03125
XD2P pb2 lo lo midl vref vmid 0 vdd 0 refdrv size=0.015625
XD1P pb1 lo lo midl vref vmid 0 vdd 0 refdrv size=0.0078125
XD0P pb0 lo lo midl vref vmid 0 vdd 0 refdrv size=0.00390625
XDDP pbd lo lo midl vref vmid 0 vdd 0 refdrv size=0.00390625
XD8N nb8 lo lo mid8 vref vmid 0 vdd 0 refdrv size=1
XD7N nb7 lo lo midl vref vmid 0 vdd 0 refdrv size=0.5
XD6N nb6 lo lo midl vref vmid 0 vdd 0 refdrv size=0.25
XD5N nb5 lo lo midl vref vmid 0 vdd 0 refdrv size=0.125
XD4N nb4 lo lo midl vref vmid 0 vdd 0 refdrv size=0.0625
XD3N nb3 lo lo midl vref vmid 0 vdd 0 refdrv size=0.03125
XD2N nb2 lo lo midl vref vmid 0 vdd 0 refdrv size=0.015625
XD1N nb1 lo lo midl vref vmid 0 vdd 0 refdrv size=0.0078125
XD0N nb0 lo lo midl vref vmid 0 vdd 0 refdrv size=0.00390625
XDDN nbd lo lo midl vref vmid 0 vdd 0 refdrv size=0.00390625
* the preamp's input on the top plates; its clock high from r(1) to f(1)
VPCK pcks 0 pulse(0 {vdd} {t0+250n} 0.5n 0.5n 124.5n {per})
RPCK pcks pck 100
XPA topp topn pao pan pck vdd 0 preamp

* only what the record and the stress need
.save v(topp) v(topn) v(vmid) v(vdd) v(trk) v(trklo)
+ v(pvin) v(pb8) v(pb7) v(pb6) v(pb5) v(pb4) v(pb3) v(pb2) v(pb1) v(pb0) v(pbd)
+ v(nvin) v(nb8) v(nb7) v(nb6) v(nb5) v(nb4) v(nb3) v(nb2) v(nb1) v(nb0) v(nbd)
+ v(xbp.ckb8) v(xbp.ck8) v(xbp.bp8) v(xbp.bn8) v(xbp.g8) v(xbp.x8) v(xbp.m8) v(xbp.d8) v(xbp.ckd8)
+ v(xbp.ckbl) v(xbp.ckl) v(xbp.bpl) v(xbp.bnl) v(xbp.glo) v(xbp.xl) v(xbp.ml) v(xbp.dl) v(xbp.ckdl)
+ v(xbn.ckb8) v(xbn.ck8) v(xbn.bp8) v(xbn.bn8) v(xbn.g8) v(xbn.x8) v(xbn.m8) v(xbn.d8) v(xbn.ckd8)
+ v(xbn.ckbl) v(xbn.ckl) v(xbn.bpl) v(xbn.bnl) v(xbn.glo) v(xbn.xl) v(xbn.ml) v(xbn.dl) v(xbn.ckdl)

.control
* stress maxima are kept in variables, which outlive each run's plot
let tstop = t0 + (nsettle + nsam)*per
set vgsmax = 0
set vgdmax = 0
set vdsmax = 0
* the ranges to run: both here; the converter bench (benches/converter.py) and model_held run one range
* a copy (model/blocks.py)
set ranges = ( 1 0 )
foreach r $ranges
  if $r = 1
    set range = full
  else
    set range = low
  end
  alterparam rng = $r
  reset
  tran 20n $&tstop
  rusage traniter tranpoints rejected
  set run = $curplot
  * the run must have reached its end, or nothing is recorded
  let tend = time[length(time)-1]
  if tend < tstop - 1n
    echo "thd: the $range range transient stopped at $&tend s"
    quit 1
  end

  * bootswitch stress, largest |Vgs|, |Vgd|, |Vds| over both runs: every MOS
  * of both sides, (drain gate source) as in ip/bootswitch.spice; 0 is vss
  foreach s p n
    set dn = ( v(xb{$s}.ckb8) v(xb{$s}.ckb8) v(xb{$s}.ck8) v(xb{$s}.ck8) v(xb{$s}.bn8) v(vdd) v(xb{$s}.bn8) v(xb{$s}.bn8) v(xb{$s}.g8) v(xb{$s}.x8) v(xb{$s}.x8) v(xb{$s}.x8) v(xb{$s}.g8) v(xb{$s}.m8) v(xb{$s}.d8) v(xb{$s}.ckd8) v(xb{$s}.ckd8) v(xb{$s}.m8) v(xb{$s}.d8) v(xb{$s}.ckbl) v(xb{$s}.ckbl) v(xb{$s}.ckl) v(xb{$s}.ckl) v(xb{$s}.bnl) v(vdd) v(xb{$s}.bnl) v(xb{$s}.bnl) v(xb{$s}.glo) v(xb{$s}.xl) v(xb{$s}.xl) v(xb{$s}.xl) v(xb{$s}.glo) v(xb{$s}.ml) v(xb{$s}.dl) v(xb{$s}.ckdl) v(xb{$s}.ckdl) v(xb{$s}.ml) v(xb{$s}.dl) v({$s}b8) v({$s}b7) v({$s}b6) v({$s}b5) v({$s}b4) v({$s}b3) v({$s}b2) v({$s}b1) v({$s}b0) v({$s}bd) )
    set gn = ( v(trk) v(trk) v(xb{$s}.ckb8) v(xb{$s}.ckb8) v(xb{$s}.ckb8) v(xb{$s}.g8) v(xb{$s}.g8) v(xb{$s}.ck8) v(xb{$s}.x8) v(xb{$s}.g8) v(xb{$s}.ck8) v(xb{$s}.ck8) v(vdd) v(xb{$s}.ckb8) v(xb{$s}.ckd8) v(xb{$s}.ck8) v(xb{$s}.ck8) v(xb{$s}.ckb8) v(xb{$s}.ck8) v(trklo) v(trklo) v(xb{$s}.ckbl) v(xb{$s}.ckbl) v(xb{$s}.ckbl) v(xb{$s}.glo) v(xb{$s}.glo) v(xb{$s}.ckl) v(xb{$s}.xl) v(xb{$s}.glo) v(xb{$s}.ckl) v(xb{$s}.ckl) v(vdd) v(xb{$s}.ckbl) v(xb{$s}.ckdl) v(xb{$s}.ckl) v(xb{$s}.ckl) v(xb{$s}.ckbl) v(xb{$s}.ckl) v(xb{$s}.g8) v(xb{$s}.glo) v(xb{$s}.glo) v(xb{$s}.glo) v(xb{$s}.glo) v(xb{$s}.glo) v(xb{$s}.glo) v(xb{$s}.glo) v(xb{$s}.glo) v(xb{$s}.glo) )
    set sn = ( 0 v(vdd) 0 v(vdd) 0 v(xb{$s}.bp8) v({$s}vin) v({$s}vin) v(xb{$s}.bp8) v(xb{$s}.bn8) v(xb{$s}.bn8) v(vdd) v(xb{$s}.m8) v(xb{$s}.d8) 0 0 v(vdd) v(vdd) 0 0 v(vdd) 0 v(vdd) 0 v(xb{$s}.bpl) v({$s}vin) v({$s}vin) v(xb{$s}.bpl) v(xb{$s}.bnl) v(xb{$s}.bnl) v(vdd) v(xb{$s}.ml) v(xb{$s}.dl) 0 0 v(vdd) v(vdd) 0 v({$s}vin) v({$s}vin) v({$s}vin) v({$s}vin) v({$s}vin) v({$s}vin) v({$s}vin) v({$s}vin) v({$s}vin) v({$s}vin) )
    let k = 1
    while k <= 48
      let x = vecmax(abs($gn[$&k] - $sn[$&k]))
      if x > $vgsmax
        set vgsmax = $&x
      end
      let x = vecmax(abs($gn[$&k] - $dn[$&k]))
      if x > $vgdmax
        set vgdmax = $&x
      end
      let x = vecmax(abs($dn[$&k] - $sn[$&k]))
      if x > $vdsmax
        set vdsmax = $&x
      end
      let k = k + 1
    end
  end
  * the LSB half's boosted gate must stay at vss in the full range
  if $r = 1
    let x = vecmax(v(xbp.glo))
    let y = vecmax(v(xbn.glo))
    if y > x
      let x = y
    end
    set lsbgate = $&x
  end

  * held samples and VMID: r(16) - 20 ns of each sample, on the 20 ns grid;
  * the settling samples are read for VMID alone
  linearize v(topp) v(topn) v(vmid)
  set lin = $curplot
  setplot new
  let idx = vector(nsam)
  let held = vector(nsam)
  let vm = vector(nsam)
  setscale idx
  let k = 0
  while k < nsettle + nsam
    let it = floor((t0 + (k+1)*per - 20n)/20n + 0.5)
    let vmk = {$lin}.v(vmid)[it]
    echo "thd: $range range, sample $&k, VMID $&vmk V"
    if k >= nsettle
      let held[k-nsettle] = {$lin}.v(topp)[it] - {$lin}.v(topn)[it]
      let vm[k-nsettle] = vmk
    end
    let k = k + 1
  end
  * the record that benches/thd_fft.py reads from the run folder
  let ns = nsam
  let nc = ncyc
  echo "* nakvel thd record: figure thd_{$range}_dbc samples $&ns cycles $&nc" > thd_{$range}.txt
  set appendwrite
  set wr_singlescale
  wrdata thd_{$range}.txt held
  unset appendwrite
  * VMID over the record: its mean, its change from the first half's mean to the
  * second's (a record that starts too early drifts), its ripple with the signal
  let half = floor(nsam/2)
  let m1 = mean(vm[0,half-1])
  let m2 = mean(vm[half,nsam-1])
  let drift = 1e3*abs(m2 - m1)
  let ripple = 1e3*(vecmax(vm) - vecmin(vm))
  let vmean = mean(vm)
  echo "vmid_{$range}_v = $&vmean"
  echo "vmid_drift_{$range}_mv = $&drift"
  echo "vmid_ripple_{$range}_mv = $&ripple"
  let swing = vecmax(held) - vecmin(held)
  echo "thd: $range range, held differential swing $&swing V peak to peak"
  setplot $run
end
* over the ranges run; benches/converter.py runs one range a run and takes the larger
echo "boot_vgs_max_v = $vgsmax"
echo "boot_vgd_max_v = $vgdmax"
echo "boot_vds_max_v = $vdsmax"
if $?lsbgate
  echo "boot_lsbgate_full_max_v = $lsbgate"
end
.endc
.end
