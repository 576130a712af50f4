Nakvel comparator block bench: preamp + latch on 5 pF top plates
* The top plates are two 5 pF kit MIM caps, left floating at their test levels
* (set by .ic), so the comparator's kickback shows on them as it would on the
* array. clk is cclk: 4 MHz, high for the first half of each cycle, 0.5 ns
* edges, through 100 ohm. Each case runs two decision cycles (clk rises at
* 20 ns and 270 ns); the SR output starts in the opposite state, so the first
* decision must flip it.
* Figures:
*  gain_low, gain_full: v(pop)-v(pon) over the top plates' initial difference,
*   +1 mV input, CM 0.25 V and 0.43 V, at the moment the latch fires: the
*   mean of its nodes xn, xp falls back to 10 mV below vdd (they start above
*   vdd by the clock's feedthrough), before its regeneration kicks the preamp.
*  window_low_ns, window_full_ns: clk rise to that moment.
*  resolve_ns: clk at vdd/2 to outp at vdd/2, +0.25 mV, CM 0.25 V;
*   resolve_full_ns: the same at CM 0.43 V.
*  wrong_decisions: +-0.25 mV, +-1 mV, +-100 mV at both CMs, two cycles each,
*   outputs checked (complementary, within 10% of the rails) at clk's falling
*   edge, when the logic samples them, and at the end of the hold.
*  kickback_lsb: the larger of the largest excursion of v(topp)-v(topn) over
*   a cycle for the small inputs (+-0.25 mV, +-1 mV: where a kick could turn
*   a decision) and the change left at the end of the cycle for any input
*   (what the next decision sees); LSB = 1 V/1024 (low range).
*   kickback_peak_lsb: largest excursion for any input (+-100 mV included);
*   kickback_residual_lsb: largest change left at the end of a cycle.
*  energy_pj: from vdd over the second cycle, +1 mV, CM 0.25 V.

.param vcmi=0.25 vdi=1m
.param opi={vdi > 0 ? 0 : vdd}

* supply and clock through their source impedances
VDD vdds 0 {vdd}
RVDD vdds vdda 1
VCLK clks 0 PULSE(0 {vdd} 20n 0.5n 0.5n 124.5n 250n)
RCLK clks clk 100

* top plates: 5 pF each (57.7 um square MIM: 1.5 fF/um2 x 3329 um2 + edge)
XCTP topp 0 cap_cmim w=57.7u l=57.7u
XCTN topn 0 cap_cmim w=57.7u l=57.7u

* the comparator
Xpre topp topn pop pon clk vdda 0 preamp
Xlat pop pon outp outn clk vdda 0 latch
* the logic's input on each output (bridge and its wire)
XCLP outp 0 cparasitic c=5f
XCLN outn 0 cparasitic c=5f

.ic v(topp)={vcmi+vdi/2} v(topn)={vcmi-vdi/2} v(outp)={opi} v(outn)={vdd-opi}
.save v(topp) v(topn) v(pop) v(pon) v(outp) v(outn) v(clk) v(xlat.xn) v(xlat.xp) i(VDD) v(vdda)

.control
set nwrong = 0
set kick = 0
set kickpk = 0
set kickres = 0
set bad = 0
foreach cm 0.25 0.43
  foreach vd 1e-3 -1e-3 0.25e-3 -0.25e-3 0.1 -0.1
    alterparam vcmi = $cm
    alterparam vdi = $vd
    reset
    tran 0.02n 530n
    let vsup = v(vdda)[0]
    let half = vsup/2
    let sgn = $vd / abs($vd)
    * decisions: at clk's falling edges (145 ns, 395 ns) and at the end of the holds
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
    * kickback: v(topp)-v(topn) against its value just before clk rises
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
    * gain and timing of the +1 mV and +0.25 mV cases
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
    destroy all
  end
end
if $bad = 0
  echo window_low_ns = $twin_low
  echo window_full_ns = $twin_full
  echo gain_low = $gain_low
  echo gain_full = $gain_full
  echo resolve_ns = $resolve
  echo resolve_full_ns = $resolve_full
  echo energy_pj = $energy
end
echo wrong_decisions = $nwrong
if $kickres gt $kick
  set kick = $kickres
end
echo kickback_lsb = $kick
echo kickback_peak_lsb = $kickpk
echo kickback_residual_lsb = $kickres
.endc
.end
