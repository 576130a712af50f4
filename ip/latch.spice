* latch: StrongARM latch of the Nakvel comparator with an SR output stage that holds the decision through reset.
* Double-tail: the preamp outputs rise from vss and turn the input stacks on. Inverters sit between xn/xp
* and the SR gates: an SR gate on xn/xp loads them by its state (hysteresis).
.subckt latch inp inn outp outn clk vdd vss
* clock buffer (cclk from the logic): ck = clk, ckb its inverse
XMI1 ckb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ drives the second inverter and the ten stack-reset gates (~3 fF)
XMI2 ckb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ 2x the NMOS
XMI3 ck ckb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u      $ drives tail and four precharge gates (~10 fF)
XMI4 ck ckb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u      $ 2x the NMOS
* tail
XMT tl ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ wide: tail node stays near vss, the pair sees the full preamp level
* input pair: each side a stack of six short NMOS in series. A short NMOS has
* the kit's high threshold (~0.45 V at tt; a long one ~0.3 V), so the pair
* starts to conduct only once the preamp outputs pass ~0.45-0.6 V: the
* preamp integrates that long, and its gain at the decision is (gm/Id) x that
* level (G >= 8 at ff_hot needs it). Six separate segments average their
* threshold mismatch like one device of their total area:
* sigma(dVt) = sqrt2 x 3.9 mV*um / sqrt(6 x 0.26 um2) = 4.4 mV (<= 8 mV).
XM1A p1 inp s1a vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ segment of the inp side, see above
XM1B s1a inp s1b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ segment
XM1C s1b inp s1c vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ segment
XM1D s1c inp s1d vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ segment
XM1E s1d inp s1e vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ segment
XM1F s1e inp tl vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ segment
XM2A p2 inn s2a vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ same as the inp side
XM2B s2a inn s2b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ segment
XM2C s2b inn s2c vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ segment
XM2D s2c inn s2d vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ segment
XM2E s2d inn s2e vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ segment
XM2F s2e inn tl vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ segment
* stack reset: while clk is low the stacks are off (the preamp outputs sit at
* vss) and their inner nodes would float and keep the last decision (the
* winner's stack discharged and pulled below vss by its falling gates, the
* loser's not): a bias toward the last decision at the next one. Each inner
* node is tied to vss while clk is low, so every decision starts alike.
XMZ1A s1a ckb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum: clears ~4 fF in < 1 ns, adds ~0.2 fF
XMZ1B s1b ckb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum: clears ~4 fF in < 1 ns, adds ~0.2 fF
XMZ1C s1c ckb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum: clears ~4 fF in < 1 ns, adds ~0.2 fF
XMZ1D s1d ckb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum: clears ~4 fF in < 1 ns, adds ~0.2 fF
XMZ1E s1e ckb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum: clears ~4 fF in < 1 ns, adds ~0.2 fF
XMZ2A s2a ckb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum: clears ~4 fF in < 1 ns, adds ~0.2 fF
XMZ2B s2b ckb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum: clears ~4 fF in < 1 ns, adds ~0.2 fF
XMZ2C s2c ckb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum: clears ~4 fF in < 1 ns, adds ~0.2 fF
XMZ2D s2d ckb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum: clears ~4 fF in < 1 ns, adds ~0.2 fF
XMZ2E s2e ckb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum: clears ~4 fF in < 1 ns, adds ~0.2 fF
* cross-coupled inverters: xn falls when inp > inn
XM3 xn xp p1 vss sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ regeneration; L=0.2u for matching at small area
XM4 xp xn p2 vss sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ same as XM3
XM5 xn xp vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ regeneration, pulls the winner to vdd
XM6 xp xn vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ same as XM5
* precharge to vdd while clk is low
XMP1 xn ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ precharges ~10 fF in < 1 ns
XMP2 xp ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ same
XMP3 p1 ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ precharges the pair's drains: no memory of the last decision
XMP4 p2 ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ same
* inverters: sn = 1 when xn falls (inp > inn), sp = 1 when xp falls
XMN1 sn xn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ minimum-ish; equal load on xn and xp whatever the SR state
XMN2 sn xn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u        $
XMN3 sp xp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ same
XMN4 sp xp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u        $
* SR latch of NORs: outn = NOR(sn, outp), outp = NOR(sp, outn); both 0 hold
XMA1 outn sn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      $ parallel NMOS: unit width
XMA2 outn outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $
XMA3 na outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u      $ series PMOS: drives the logic's inverter (~5 fF) in < 1 ns
XMA4 outn sn na vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u       $
XMB1 outp sp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      $ mirror of the above
XMB2 outp outn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $
XMB3 nb outn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u      $
XMB4 outp sp nb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u       $
* Floating at vdd while the preamp integrates, the pair's drains were lifted above vdd by the stacks' gate-drain charge (1.47 V across XM2A at ff_hot), so each carries a load.
* NMOS gate capacitors, not MIMs: the MIM model's 55 mohm series node on p1/p2 stopped the simulator during regeneration at ss_cold.
XCP1 vss p1 vss vss sg13_lv_nmos w=1.5u l=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ about 30 fF in inversion: holds p1, latch noise at the top plates
XCP2 vss p2 vss vss sg13_lv_nmos w=1.5u l=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ same as XCP1
* estimated wire loads
XCW1 xn vss cparasitic c=2f            $ latch internal nets
XCW2 xp vss cparasitic c=2f
XCW3 outp vss cparasitic c=10f         $ route to the logic's input inverter
XCW4 outn vss cparasitic c=10f
.ends latch
