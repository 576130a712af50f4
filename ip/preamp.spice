* preamp: dynamic integrating preamplifier of the Nakvel comparator.
* PMOS input pair (input common mode 0.2-0.5 V). While clk is low both
* outputs are reset to vss. While clk is high the pair's currents integrate up
* on the two load capacitors; the latch's NMOS pair sits on outp/outn and fires
* once they reach about its threshold (double-tail timing). A detector opens
* the tail once either output passes a short NMOS's threshold (about the
* latch's firing level): the window ends there, the outputs never run on to
* vdd, and the charge a decision is about 2 x C_out x 0.6 V. If the detector
* trips first, the outputs hold and the latch decides on them.
* Polarity: v(outp)-v(outn) has the sign of v(inp)-v(inn).
* Gain at the decision = (gm/Id of the pair, 18-25 /V in weak/moderate
* inversion) x (output level at the decision, 0.45-0.6 V): ~9 at ff_hot to
* ~15 at ss_cold; window = C_out x that level / Id (~20 ns at tt).
.subckt preamp inp inn outp outn clk vdd vss
* clock inverter (cclk from the logic): clkb = 0 during the window
XMI1 clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ small: drives ~5 fF of gates
XMI2 clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ 2x the NMOS for equal edges
* tail: clock switch, stop switch, then a long PMOS that limits the current
XMT1 t1 clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ clock switch, drops a few mV
XMT3 t2 stop t1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u      $ stop switch, opened by the detector
XMT2 tail vss t2 vdd sg13_lv_pmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ always on, triode: sets the pair's ~5 uA a side at tt (the window's length)
* input pair: inn drives outp, inp drives outn (a lower gate takes more current)
XM1 outp inn tail vdd sg13_lv_pmos w=48u l=0.3u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u   $ W*L=14.4 um2: sigma(dVt)=sqrt2*2.2mV*um/3.8um=0.82 mV; W/L=160 keeps ~5 uA near weak inversion (short L: the lower |Vt| of the kit's short PMOS)
XM2 outn inp tail vdd sg13_lv_pmos w=48u l=0.3u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u   $ same as XM1; n-well at vdd: the body effect lifts the tail node (headroom at 0.25 V CM) and keeps the tail's ramp off the outputs
* integrating loads: MIM caps, linear and matched (1%*um/sqrt(A) -> 0.13%)
XCL1 outp vss cap_cmim w=5.5u l=5.5u   $ 46 fF; with junctions, latch gates and wire C_out = 92 fF (AC, noise bench): noise ~ 1/sqrt(C_out x Vo x gm/Id) = 0.15 mV at 85 C; window ~ C_out x Vo / Id
XCL2 outn vss cap_cmim w=5.5u l=5.5u   $ same as XCL1
* reset switches: outputs to vss while clk is low
XMR1 outp clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ resets 92 fF in < 1 ns, small injection
XMR2 outn clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ same as XMR1
* detector: a dynamic node nr, precharged high while clk is low, pulled down
* by either output once it passes a short NMOS's threshold (~0.5 V at tt);
* stop = not nr opens the tail. No static current.
XMI3 clkd clkb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ second inverter: clk phase for the precharge
XMI4 clkd clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $
XMD0 nr clkd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ precharge of nr during reset
XMD3 nr outp nd3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ two minimum short NMOS in series: high threshold and weak, trips near the latch's firing level
XMD3B nd3 outp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $
XMD4 nr outn nd4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ same as XMD3
XMD4B nd4 outn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $
XMD5 stop nr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ inverter driving the stop switch
XMD6 stop nr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $
XCW4 nr vss cparasitic c=3f            $ detector node: sets how long the pull-down takes
* estimated wire loads
XCW1 outp vss cparasitic c=5f          $ route to the latch
XCW2 outn vss cparasitic c=5f          $ same
XCW3 tail vss cparasitic c=3f          $ tail net of the pair
.ends preamp
