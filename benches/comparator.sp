Nakvel comparator block bench: preamp + latch on 5 pF top plates
* The top plates float at their test levels (.ic), so kickback stays on them
* as on the array; their far terminals (the array's bottom plates) are driven
* through 1 ohm. Each case runs two decisions (clk rises at 20 ns and 270 ns)
* and the SR output starts in the opposite state. LSB = 1 V/1024 (low range).

.param vcmi=0.25 vdi=1m
.param opi={vdi > 0 ? 0 : vdd}
* far-terminal levels of the topp cap in the memory test's small cycles
* (the topn cap's far terminal takes the opposite level); 0 elsewhere
.param u1=0 u2=0 u3=0 u4=0

* supply and clock through their source impedances
VDD vdds 0 {vdd}
RVDD vdds vdda 1
VCLK clks 0 PULSE(0 {vdd} 20n 0.5n 0.5n 124.5n 250n)
RCLK clks clk 100

* top plates: 5 pF each (57.7 um square MIM: 1.5 fF/um2 x 3329 um2 + edge)
XCTP topp bp cap_cmim w=57.7u l=57.7u
XCTN topn bn cap_cmim w=57.7u l=57.7u
* their far terminals (the array's bottom plates): at 0 V, stepped by the
* memory test 35 ns after clk falls, 1 ns edges, through 1 ohm (a kick's
* current through a larger resistance would show on the plates as kickback)
VBP bps 0 PWL(0 0 180n 0 181n {u1} 430n {u1} 431n 0 680n 0 681n {u2} 930n {u2} 931n 0 1180n 0 1181n {u3} 1430n {u3} 1431n 0 1680n 0 1681n {u4})
RBP bps bp 1
VBN bns 0 PWL(0 0 180n 0 181n {-u1} 430n {-u1} 431n 0 680n 0 681n {-u2} 930n {-u2} 931n 0 1180n 0 1181n {-u3} 1430n {-u3} 1431n 0 1680n 0 1681n {-u4})
RBN bns bn 1

* the comparator
Xpre topp topn pop pon clk vdda 0 preamp
Xlat pop pon outp outn clk vdda 0 latch
* the logic's input on each output (bridge and its wire)
XCLP outp 0 cparasitic c=5f
XCLN outn 0 cparasitic c=5f

.ic v(topp)={vcmi+vdi/2} v(topn)={vcmi-vdi/2} v(outp)={opi} v(outn)={vdd-opi}
.save v(topp) v(topn) v(pop) v(pon) v(outp) v(outn) v(clk) i(VDD) v(vdda) i(VBP) i(VBN)
* every inner node of preamp and latch, for the stress check
.save v(xlat.ck) v(xlat.ckb) v(xlat.na) v(xlat.nb) v(xlat.p1) v(xlat.p2) v(xlat.s1a) v(xlat.s1b)
.save v(xlat.s1c) v(xlat.s1d) v(xlat.s1e) v(xlat.s2a) v(xlat.s2b) v(xlat.s2c) v(xlat.s2d) v(xlat.s2e)
.save v(xlat.sn) v(xlat.sp) v(xlat.tl) v(xlat.xn) v(xlat.xp) v(xpre.clkb) v(xpre.clkd) v(xpre.cs)
.save v(xpre.nd3) v(xpre.nd4) v(xpre.nr) v(xpre.stop) v(xpre.t1) v(xpre.t2) v(xpre.tail) v(xpre.ycm)

.control
* stress: every MOS of preamp and latch as name, drain, gate, source, bulk
* (the subcircuits' lines, their ports as wired here); a device added to
* either block is added here. cmp_stress_max_v is the largest |V| of any
* pair among drain, gate, source and bulk over every run of this bench.
set dev = ( )
set dev = ( $dev xpre.xmi1 v(xpre.clkb) v(clk) vzero vzero )
set dev = ( $dev xpre.xmi2 v(xpre.clkb) v(clk) v(vdda) v(vdda) )
set dev = ( $dev xpre.xmi3 v(xpre.clkd) v(xpre.clkb) vzero vzero )
set dev = ( $dev xpre.xmi4 v(xpre.clkd) v(xpre.clkb) v(vdda) v(vdda) )
set dev = ( $dev xpre.xmt1 v(xpre.t1) v(xpre.clkb) v(vdda) v(vdda) )
set dev = ( $dev xpre.xmt3 v(xpre.t2) v(xpre.stop) v(xpre.t1) v(vdda) )
set dev = ( $dev xpre.xmt2 v(xpre.tail) vzero v(xpre.t2) v(vdda) )
set dev = ( $dev xpre.xm1 v(pop) v(topn) v(xpre.tail) v(vdda) )
set dev = ( $dev xpre.xm2 v(pon) v(topp) v(xpre.tail) v(vdda) )
set dev = ( $dev xpre.xmr1 v(pop) v(xpre.clkb) vzero vzero )
set dev = ( $dev xpre.xmr2 v(pon) v(xpre.clkb) vzero vzero )
set dev = ( $dev xpre.xmd0 v(xpre.nr) v(xpre.clkd) v(vdda) v(vdda) )
set dev = ( $dev xpre.xmd3 v(xpre.nr) v(pop) v(xpre.nd3) vzero )
set dev = ( $dev xpre.xmd3b v(xpre.nd3) v(pop) vzero vzero )
set dev = ( $dev xpre.xmd4 v(xpre.nr) v(pon) v(xpre.nd4) vzero )
set dev = ( $dev xpre.xmd4b v(xpre.nd4) v(pon) vzero vzero )
set dev = ( $dev xpre.xmd5 v(xpre.stop) v(xpre.nr) vzero vzero )
set dev = ( $dev xpre.xmd6 v(xpre.stop) v(xpre.nr) v(vdda) v(vdda) )
set dev = ( $dev xpre.xs1 v(xpre.cs) v(topp) v(xpre.tail) v(vdda) )
set dev = ( $dev xpre.xs2 v(xpre.cs) v(topn) v(xpre.tail) v(vdda) )
set dev = ( $dev xpre.xn1 v(xpre.cs) v(xpre.cs) vzero vzero )
set dev = ( $dev xpre.xn2 v(xpre.ycm) v(xpre.cs) vzero vzero )
set dev = ( $dev xpre.xnr v(xpre.cs) v(xpre.clkb) vzero vzero )
set dev = ( $dev xpre.xmy v(xpre.ycm) v(xpre.clkd) v(vdda) v(vdda) )
set dev = ( $dev xlat.xmi1 v(xlat.ckb) v(clk) vzero vzero )
set dev = ( $dev xlat.xmi2 v(xlat.ckb) v(clk) v(vdda) v(vdda) )
set dev = ( $dev xlat.xmi3 v(xlat.ck) v(xlat.ckb) vzero vzero )
set dev = ( $dev xlat.xmi4 v(xlat.ck) v(xlat.ckb) v(vdda) v(vdda) )
set dev = ( $dev xlat.xmt v(xlat.tl) v(xlat.ck) vzero vzero )
set dev = ( $dev xlat.xm1a v(xlat.p1) v(pop) v(xlat.s1a) vzero )
set dev = ( $dev xlat.xm1b v(xlat.s1a) v(pop) v(xlat.s1b) vzero )
set dev = ( $dev xlat.xm1c v(xlat.s1b) v(pop) v(xlat.s1c) vzero )
set dev = ( $dev xlat.xm1d v(xlat.s1c) v(pop) v(xlat.s1d) vzero )
set dev = ( $dev xlat.xm1e v(xlat.s1d) v(pop) v(xlat.s1e) vzero )
set dev = ( $dev xlat.xm1f v(xlat.s1e) v(pop) v(xlat.tl) vzero )
set dev = ( $dev xlat.xm2a v(xlat.p2) v(pon) v(xlat.s2a) vzero )
set dev = ( $dev xlat.xm2b v(xlat.s2a) v(pon) v(xlat.s2b) vzero )
set dev = ( $dev xlat.xm2c v(xlat.s2b) v(pon) v(xlat.s2c) vzero )
set dev = ( $dev xlat.xm2d v(xlat.s2c) v(pon) v(xlat.s2d) vzero )
set dev = ( $dev xlat.xm2e v(xlat.s2d) v(pon) v(xlat.s2e) vzero )
set dev = ( $dev xlat.xm2f v(xlat.s2e) v(pon) v(xlat.tl) vzero )
set dev = ( $dev xlat.xmz1a v(xlat.s1a) v(xlat.ckb) vzero vzero )
set dev = ( $dev xlat.xmz1b v(xlat.s1b) v(xlat.ckb) vzero vzero )
set dev = ( $dev xlat.xmz1c v(xlat.s1c) v(xlat.ckb) vzero vzero )
set dev = ( $dev xlat.xmz1d v(xlat.s1d) v(xlat.ckb) vzero vzero )
set dev = ( $dev xlat.xmz1e v(xlat.s1e) v(xlat.ckb) vzero vzero )
set dev = ( $dev xlat.xmz2a v(xlat.s2a) v(xlat.ckb) vzero vzero )
set dev = ( $dev xlat.xmz2b v(xlat.s2b) v(xlat.ckb) vzero vzero )
set dev = ( $dev xlat.xmz2c v(xlat.s2c) v(xlat.ckb) vzero vzero )
set dev = ( $dev xlat.xmz2d v(xlat.s2d) v(xlat.ckb) vzero vzero )
set dev = ( $dev xlat.xmz2e v(xlat.s2e) v(xlat.ckb) vzero vzero )
set dev = ( $dev xlat.xm3 v(xlat.xn) v(xlat.xp) v(xlat.p1) vzero )
set dev = ( $dev xlat.xm4 v(xlat.xp) v(xlat.xn) v(xlat.p2) vzero )
set dev = ( $dev xlat.xm5 v(xlat.xn) v(xlat.xp) v(vdda) v(vdda) )
set dev = ( $dev xlat.xm6 v(xlat.xp) v(xlat.xn) v(vdda) v(vdda) )
set dev = ( $dev xlat.xmp1 v(xlat.xn) v(xlat.ck) v(vdda) v(vdda) )
set dev = ( $dev xlat.xmp2 v(xlat.xp) v(xlat.ck) v(vdda) v(vdda) )
set dev = ( $dev xlat.xmp3 v(xlat.p1) v(xlat.ck) v(vdda) v(vdda) )
set dev = ( $dev xlat.xmp4 v(xlat.p2) v(xlat.ck) v(vdda) v(vdda) )
set dev = ( $dev xlat.xmn1 v(xlat.sn) v(xlat.xn) vzero vzero )
set dev = ( $dev xlat.xmn2 v(xlat.sn) v(xlat.xn) v(vdda) v(vdda) )
set dev = ( $dev xlat.xmn3 v(xlat.sp) v(xlat.xp) vzero vzero )
set dev = ( $dev xlat.xmn4 v(xlat.sp) v(xlat.xp) v(vdda) v(vdda) )
set dev = ( $dev xlat.xma1 v(outn) v(xlat.sn) vzero vzero )
set dev = ( $dev xlat.xma2 v(outn) v(outp) vzero vzero )
set dev = ( $dev xlat.xma3 v(xlat.na) v(outp) v(vdda) v(vdda) )
set dev = ( $dev xlat.xma4 v(outn) v(xlat.sn) v(xlat.na) v(vdda) )
set dev = ( $dev xlat.xmb1 v(outp) v(xlat.sp) vzero vzero )
set dev = ( $dev xlat.xmb2 v(outp) v(outn) vzero vzero )
set dev = ( $dev xlat.xmb3 v(xlat.nb) v(outn) v(vdda) v(vdda) )
set dev = ( $dev xlat.xmb4 v(outp) v(xlat.sp) v(xlat.nb) v(vdda) )
set dev = ( $dev xlat.xcp1 vzero v(xlat.p1) vzero vzero )
set dev = ( $dev xlat.xcp2 vzero v(xlat.p2) vzero vzero )
set pairs = ( dg ds db gs gb sb )
set stmax = 0
set stwhere = none
set nstress = 0
set nwrong = 0
set kick = 0
set kickpk = 0
set kickres = 0
set bad = 0
set cmq = 0
foreach cm 0.25 0.43
  foreach vd 1e-3 -1e-3 0.25e-3 -0.25e-3 0.1 -0.1
    alterparam vcmi = $cm
    alterparam vdi = $vd
    reset
    tran 0.02n 530n
    let vsup = v(vdda)[0]
    let half = vsup/2
    let sgn = $vd / abs($vd)
    * wrong_decisions: outputs complementary and within 10% of the rails at
    * clk's falling edges (145 ns, 395 ns: the logic samples them) and at the
    * end of each hold
    foreach tc 145n 269n 395n 519n
      meas tran op_at find v(outp) at=$tc
      meas tran on_at find v(outn) at=$tc
      let okp = (sgn gt 0) and (op_at gt 0.9*vsup) and (on_at lt 0.1*vsup)
      let okn = (sgn lt 0) and (on_at gt 0.9*vsup) and (op_at lt 0.1*vsup)
      if (okp or okn) eq 0
        echo wrong decision: cm=$cm vd=$vd t=$tc outp=$&op_at outn=$&on_at
        let nw = $nwrong + 1
        set nwrong = $&nw
      end
    end
    * kickback against v(topp)-v(topn) just before clk rises: kickback_lsb is the
    * larger of the largest excursion over a cycle for the small inputs (where a
    * kick could turn a decision) and the change left at the end of a cycle for
    * any input (what the next decision sees); kickback_peak_lsb the largest
    * excursion for any input, kickback_residual_lsb the largest change left
    let vdt = v(topp) - v(topn)
    meas tran vd0 find vdt at=19n
    meas tran vdmax max vdt from=19n to=269n
    meas tran vdmin min vdt from=19n to=269n
    meas tran vdend find vdt at=269n
    let kpk = max(abs(vdmax - vd0), abs(vdmin - vd0)) * 1024
    let kres = abs(vdend - vd0) * 1024
    if kpk gt $kickpk
      set kickpk = $&kpk
    end
    if (abs($vd) lt 0.01) and (kpk gt $kick)
      set kick = $&kpk
    end
    if kres gt $kickres
      set kickres = $&kres
    end
    * gain_low/_full: v(pop)-v(pon) over the plates' initial difference, +1 mV, when the latch fires
    * (the mean of xn, xp back to 10 mV below vdd, before its regeneration
    * kicks the preamp); window_*_ns: clk rise to that moment; energy_pj: from
    * vdd over the second cycle, CM 0.25 V; cm_charge_fc: the common-mode
    * charge the comparator draws through each plate from clk rise to that
    * moment (through the bottom-plate drivers it becomes an offset that
    * depends on the array's state), the larger of both CMs
    if $vd = 1e-3
      let tdec = -1
      let xavg = (v(xlat.xn) + v(xlat.xp))/2
      let vfire = vsup - 0.01
      meas tran tdec when xavg = $&vfire fall=1
      if tdec lt 0
        echo measurement failed: the latch did not fire, cm=$cm vd=$vd
        set bad = 1
      else
        let vdo = v(pop) - v(pon)
        meas tran gdo find vdo at=$&tdec
        let icm = (i(VBP) + i(VBN))/2
        meas tran qcm integ icm from=20n to=$&tdec
        let qf = abs(qcm)*1e15
        if qf gt $cmq
          set cmq = $&qf
        end
        let g = gdo / $vd
        if $cm = 0.25
          set gain_low = $&g
          let twin = (tdec - 20.25e-9) * 1e9
          set twin_low = $&twin
          meas tran ecyc integ i(VDD) from=270n to=520n
          let e = -ecyc * vsup * 1e12
          set energy = $&e
        else
          set gain_full = $&g
          let twin = (tdec - 20.25e-9) * 1e9
          set twin_full = $&twin
        end
      end
    end
    * resolve_ns / resolve_full_ns: clk at vdd/2 to outp at vdd/2, +0.25 mV
    if $vd = 0.25e-3
      let tclk = -1
      let tout = -1
      meas tran tclk when v(clk) = $&half rise=1
      meas tran tout when v(outp) = $&half rise=1
      if (tclk lt 0) or (tout lt 0)
        echo measurement failed: no output edge, cm=$cm vd=$vd
        set bad = 1
      else
        let tr = (tout - tclk) * 1e9
        if $cm = 0.25
          set resolve = $&tr
        else
          set resolve_full = $&tr
        end
      end
    end
    * stress over this run (see the device list above)
    let vzero = 0*v(vdda)
    let k = 1
    let nd = $#dev
    while k le nd
      let k1 = k + 1
      let k2 = k + 2
      let k3 = k + 3
      let k4 = k + 4
      set sname = $dev[$&k]
      set td = $dev[$&k1]
      set tg = $dev[$&k2]
      set ts = $dev[$&k3]
      set tb = $dev[$&k4]
      let pv = vector(6)
      let pv[0] = vecmax(abs($td - $tg))
      let pv[1] = vecmax(abs($td - $ts))
      let pv[2] = vecmax(abs($td - $tb))
      let pv[3] = vecmax(abs($tg - $ts))
      let pv[4] = vecmax(abs($tg - $tb))
      let pv[5] = vecmax(abs($ts - $tb))
      foreach j 1 2 3 4 5 6
        let jj = $j - 1
        let pvj = pv[jj]
        if pvj gt $stmax
          set stmax = $&pvj
          set stwhere = "$sname $pairs[$j] cm=$cm vd=$vd"
        end
      end
      let k = k + 5
    end
    let ns = $nstress + 1
    set nstress = $&ns
    destroy all
  end
end
* memory test, as in the converter (D9 decides a large input, D8 one cycle
* later a small residue of the opposite sign): eight cycles, +-250 mV, then an
* opposite residue of 0.5 mV, the large input again, 0.25, again, 0.1, again,
* 0.03 mV; both signs, both CMs. The residue changes by stepping each plate's
* far terminal 35 ns after clk falls; the steps are calibrated by a first
* two-cycle run (the plates see the preamp's gate capacitance, and the first
* decision's kick stays on them), and each decision is judged against the
* residue measured on the plates just before its clk rise. wrong_decisions
* also counts the large inputs and the 0.5 and 0.25 mV residues; memory_mv is
* the smallest opposite residue decided right with every larger one right, over
* the four sequences: an upper bound of the bias a large decision leaves.
set memmax = 0
set membad = 0
foreach cm 0.25 0.43
  foreach sg 1 -1
    alterparam vcmi = $cm
    let vd1 = 0.25 * $sg
    alterparam vdi = $&vd1
    set vd1s = $&vd1
    * nominal far-terminal level for an opposite residue r: -sg(0.25+r)/(2 x 0.985)
    let ua = -$sg * (0.25 + 0.5e-3) / 1.97
    alterparam u1 = $&ua
    alterparam u2 = 0
    alterparam u3 = 0
    alterparam u4 = 0
    reset
    tran 0.05n 400n
    let vdt = v(topp) - v(topn)
    let ra = -1
    meas tran ra find vdt at=269n
    if ra = -1
      echo measurement failed: memory test calibration, cm=$cm sign=$sg
      set membad = 1
    end
    let cal = (-$sg * 0.5e-3 - ra) / 1.97
    let uu = -$sg * (0.25 + 0.5e-3) / 1.97 + cal
    alterparam u1 = $&uu
    let uu = -$sg * (0.25 + 0.25e-3) / 1.97 + cal
    alterparam u2 = $&uu
    let uu = -$sg * (0.25 + 0.1e-3) / 1.97 + cal
    alterparam u3 = $&uu
    let uu = -$sg * (0.25 + 0.03e-3) / 1.97 + cal
    alterparam u4 = $&uu
    destroy all
    reset
    tran 0.05n 1900n
    let vsup = v(vdda)[0]
    let vdt = v(topp) - v(topn)
    * smallest ladder residue decided right with every larger one right
    set smallok = 1e3
    set chain = 1
    foreach j 0 1 2 3 4 5 6 7
      let tr0 = 19e-9 + 250e-9 * $j
      let tdc = 144e-9 + 250e-9 * $j
      let rr = 0
      let op_at = -1
      let on_at = -1
      meas tran rr find vdt at=$&tr0
      meas tran op_at find v(outp) at=$&tdc
      meas tran on_at find v(outn) at=$&tdc
      let okp = (rr gt 0) and (op_at gt 0.9*vsup) and (on_at lt 0.1*vsup)
      let okn = (rr lt 0) and (on_at gt 0.9*vsup) and (op_at lt 0.1*vsup)
      let ok = okp or okn
      let rmv = abs(rr) * 1e3
      if $j = 0 or $j = 2 or $j = 4 or $j = 6
        if ok eq 0
          echo wrong decision, memory test: cm=$cm large=$vd1s cycle=$j residue_mv=$&rmv
          let nw = $nwrong + 1
          set nwrong = $&nw
        end
      else
        if (rr * $sg) gt 0
          echo memory test: residue has the large input's sign, cm=$cm cycle=$j residue_mv=$&rmv
          set membad = 1
        end
        if ($j = 1 or $j = 3) and (ok eq 0)
          echo wrong decision, memory test: cm=$cm large=$vd1s cycle=$j residue_mv=$&rmv
          let nw = $nwrong + 1
          set nwrong = $&nw
        end
        if ($chain = 1) and (ok ne 0)
          set smallok = $&rmv
        else
          set chain = 0
        end
        echo memory test: cm=$cm large=$vd1s cycle=$j residue_mv=$&rmv right=$&ok
      end
    end
    if $smallok gt 999
      echo memory test: 0.5 mV opposite residue decided wrong, cm=$cm large=$vd1s
      set membad = 1
    else
      if $smallok gt $memmax
        set memmax = $smallok
      end
    end
    * stress over this run (see the device list above)
    let vzero = 0*v(vdda)
    let k = 1
    let nd = $#dev
    while k le nd
      let k1 = k + 1
      let k2 = k + 2
      let k3 = k + 3
      let k4 = k + 4
      set sname = $dev[$&k]
      set td = $dev[$&k1]
      set tg = $dev[$&k2]
      set ts = $dev[$&k3]
      set tb = $dev[$&k4]
      let pv = vector(6)
      let pv[0] = vecmax(abs($td - $tg))
      let pv[1] = vecmax(abs($td - $ts))
      let pv[2] = vecmax(abs($td - $tb))
      let pv[3] = vecmax(abs($tg - $ts))
      let pv[4] = vecmax(abs($tg - $tb))
      let pv[5] = vecmax(abs($ts - $tb))
      foreach j 1 2 3 4 5 6
        let jj = $j - 1
        let pvj = pv[jj]
        if pvj gt $stmax
          set stmax = $&pvj
          set stwhere = "$sname $pairs[$j] memory cm=$cm large=$vd1s"
        end
      end
      let k = k + 5
    end
    let ns = $nstress + 1
    set nstress = $&ns
    destroy all
  end
end
if $membad = 0
  echo memory_mv = $memmax
end
if $bad = 0
  echo window_low_ns = $twin_low
  echo window_full_ns = $twin_full
  echo gain_low = $gain_low
  echo gain_full = $gain_full
  echo resolve_ns = $resolve
  echo resolve_full_ns = $resolve_full
  echo energy_pj = $energy
  echo cm_charge_fc = $cmq
end
echo wrong_decisions = $nwrong
* a run with no stress taken, or none above 0 V, prints no figure
if ($nstress gt 0) and ($stmax gt 0)
  echo stress: largest terminal-pair voltage at $stwhere over $nstress runs
  echo cmp_stress_max_v = $stmax
else
  echo measurement failed: no stress taken
end
if $kickres gt $kick
  set kick = $kickres
end
echo kickback_lsb = $kick
echo kickback_peak_lsb = $kickpk
echo kickback_residual_lsb = $kickres
.endc
.end
