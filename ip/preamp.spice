* preamp: dynamic integrating preamplifier of the Nakvel comparator (PMOS pair, input CM 0.2-0.5 V).
* The outputs are reset to vss and integrate up until the latch's NMOS stacks fire on them (~0.45-0.6 V);
* a detector then opens the tail. Polarity: v(outp)-v(outn) has the sign of v(inp)-v(inn).
* While the outputs rise, the pair's gate-drain capacitance draws ~0.6 V x 17 fF a side from the
* floating top plates; through the bottom-plate drivers (VREF and VREFN switches differ by up to 2x)
* that charge left a state-dependent offset of up to 0.23 mV toward the previous decisions. A sense
* copy of the pair and an NMOS mirror draw the same charge back through XCX1/XCX2 (CM compensation).
.subckt preamp inp inn outp outn clk vdd vss
* clock inverters (cclk from the logic): clkb = 0 during the window, clkd = clk
XMI1 clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ small: drives ~6 fF of gates
XMI2 clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ 2x the NMOS for equal edges
XMI3 clkd clkb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ drives the two precharge gates
XMI4 clkd clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $
* tail: clock switch, stop switch, then a long PMOS that limits the current
XMT1 t1 clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ clock switch, drops a few mV at the larger current
XMT3 t2 stop t1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ stop switch, opened by the detector
XMT2 tail vss t2 vdd sg13_lv_pmos w=0.8u l=0.8u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u       $ triode: current for the 244 fF load, window 11-31 ns
* input pair: inn drives outp, inp drives outn (a lower gate takes more current)
* A single lv PMOS finger wider than about 16 um loses its current in the kit's model, so the pair is in 12 um fingers.
XM1 outp inn tail vdd sg13_lv_pmos w=48u l=0.36u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u   $ 17.3 um2: sigma(dVt) 0.75 mV; 48 um keeps weak inversion, G >= 8.4
XM2 outn inp tail vdd sg13_lv_pmos w=48u l=0.36u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u   $ same as XM1; drains on the shared inner diffusions; n-well at vdd
* integrating loads: MIM caps, linear and matched (1%*um/sqrt(A) -> 0.08%)
XCL1 outp vss cap_cmim w=12u l=12u   $ 218 fF (244 fF in all): noise 0.094 mV at the top plates
XCL2 outn vss cap_cmim w=12u l=12u   $ same as XCL1
* reset switches: outputs to vss while clk is low
XMR1 outp clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ small: little injection into the load it resets
XMR2 outn clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ same as XMR1
* detector: a dynamic node nr, precharged high while clk is low, pulled down
* by either output once it passes a short NMOS's threshold (~0.5 V at tt);
* stop = not nr opens the tail. No static current.
XMD0 nr clkd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ precharge of nr during reset
XMD3 nr outp nd3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum, two in series: trips near the latch's firing level
XMD3B nd3 outp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $
XMD4 nr outn nd4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ same as XMD3
XMD4B nd4 outn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $
XMD5 stop nr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ inverter driving the stop switch
XMD6 stop nr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $
XCW4 nr vss cparasitic c=3f            $ detector node: sets how long the pull-down takes
* CM compensation: a 1/24 copy of the pair (one half on each input) feeds an
* NMOS diode; its mirror discharges ycm (precharged to vdd) while the outputs
* rise, and XCX1/XCX2 take charge from both inputs as the pair's gate-drain C
* gives it. Common mode only: both inputs see the same ycm through equal caps.
* XN2's ratio is tuned on both arrays with their drivers held at full scale both ways (schematic, low-range CM).
XS1 cs inp tail vdd sg13_lv_pmos w=2u l=0.36u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ the pair's L: its current tracks the pair's (4 of 96 um)
XS2 cs inn tail vdd sg13_lv_pmos w=2u l=0.36u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ sense half on inn
XN1 cs cs vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ diode; short and small: the mirror follows within ~1 ns
XN2 ycm cs vss vss sg13_lv_nmos w=1.4u l=0.3u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u   $ x2.8: offset difference within 32 uV at the corners
XNR cs clkb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ clears cs while clk is low: each cycle starts alike
XMY ycm clkd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ precharges ycm (~40 fF) while clk is low
XCX1 inp ycm cap_cmim w=3.2u l=3.2u   $ 16 fF: ycm falls ~0.4-0.6 V in a window
XCX2 inn ycm cap_cmim w=3.2u l=3.2u   $ same as XCX1: equal, so ycm adds no differential charge
* estimated wire loads
XCW1 outp vss cparasitic c=5f          $ route to the latch
XCW2 outn vss cparasitic c=5f          $ same
XCW3 tail vss cparasitic c=3f          $ tail net of the pair
XCW5 ycm vss cparasitic c=5f           $ compensation node: routed across the pair to both XCX caps, ~40 um
.ends preamp
