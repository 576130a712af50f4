* rampgen -- one side's self-test ramp: a pA current into the virtual ground X (port iramp)
* of a Miller integrator on C_R, reset by a T-switch, driving its input pin through a test switch.
* Every device that blocks VDD when en = 0 is thick-oxide (sg13_hv): at 85 C the lv NMOS leaks
* nA per um with Vgs = 0. The opamp's input pair is hv too: the lv models' gate tunnelling is
* pA per um2, far above the 0.1 % (fA) of the ramp current that may follow the output.
.subckt rampgen pin vg vst iramp ibias rst en vdd vss

* ---------------- control: en and rst see only inverters; hv logic (fA off leakage at 85 C)
XIE1N enb en vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u      $ minimum: drives four gates
XIE1P enb en vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u          $ 2x the NMOS
XIE2N en1 enb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u     $ minimum
XIE2P en1 enb vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u         $ 2x the NMOS
XIR1N rstb rst vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u    $ minimum
XIR1P rstb rst vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u        $ 2x the NMOS
XIR2N rst1 rstb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u   $ minimum
XIR2P rst1 rstb vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u       $ 2x the NMOS
* phr = en.rst: T-switch closed, plate b on vst (NOR of rstb, enb)
XPR1 phr rstb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u     $ minimum
XPR2 phr enb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u      $ minimum
XPR3 pr3 rstb vdd vdd sg13_hv_pmos w=1.2u l=0.45u as=0.48p ad=0.48p ps=3.2u pd=3.2u     $ series pair: 2x the inverter's
XPR4 phr enb pr3 vdd sg13_hv_pmos w=1.2u l=0.45u as=0.48p ad=0.48p ps=3.2u pd=3.2u      $ series pair
XPRIN phrb phr vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u    $ minimum
XPRIP phrb phr vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u        $ 2x the NMOS
* run = en.!rst (NOR of rst1, enb): m held at vg, and the release sequence below starts
XRU1 run rst1 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u     $ minimum
XRU2 run enb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u      $ minimum
XRU3 ru3 rst1 vdd vdd sg13_hv_pmos w=1.2u l=0.45u as=0.48p ad=0.48p ps=3.2u pd=3.2u     $ series pair
XRU4 run enb ru3 vdd sg13_hv_pmos w=1.2u l=0.45u as=0.48p ad=0.48p ps=3.2u pd=3.2u      $ series pair
XRUIN runb run vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u    $ minimum
XRUIP runb run vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u        $ 2x the NMOS
* Release: at rst's fall out sits at vg and plate b at vst; closing b onto out at once pulled b,
* and with it X, down to -0.39 V (N side, ff_hot), where the T-switch conducted and moved the start
* level 13 mV. So first the opamp's output is driven high with X floating (pre), then b closes
* onto out (X steps up, which nothing at X conducts), then the loop settles and the test switch
* closes. Each delay is an RC that discharges at once when run falls.
XRD1 run da vss rhigh w=0.5u l=184u                   $ 0.5 Mohm: d1 about 0.7 us after run
XCD1 da vss cap_cmim w=36.5u l=36.5u                   $ 2 pF
XDD1 da runb vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u          $ clears da at once when run falls
XD1AN d1b da vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u      $ minimum
XD1AP d1b da vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u          $ 2x the NMOS
XD1BN d1 d1b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u      $ minimum
XD1BP d1 d1b vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u          $ 2x the NMOS
XRD2 d1 db vss rhigh w=0.5u l=184u                    $ 0.5 Mohm: d2 about 0.7 us after d1
XCD2 db vss cap_cmim w=36.5u l=36.5u                   $ 2 pF
XDD2 db d1b vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u           $ clears db at once when d1 falls
XD2AN d2b db vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u      $ minimum
XD2AP d2b db vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u          $ 2x the NMOS
XD2BN d2 d2b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u      $ minimum
XD2BP d2 d2b vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u          $ 2x the NMOS

* ---------------- bias: the testbias sinks 2 uA from ibias; en = 0 pulls the PMOS gates to vdd
XMB ibias ibias vdd vdd sg13_hv_pmos w=20u l=1u as=8p ad=8p ps=40.8u pd=40.8u           $ diode, 2 uA: Vsg 0.68-0.8 V
XSBI ibias en1 vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u        $ off switch

* ---------------- opamp, first stage
XMT tail ibias vdd vdd sg13_hv_pmos w=20u l=1u as=8p ad=8p ps=40.8u pd=40.8u            $ tail 2 uA (MB's copy): Vsd >= 0.18 V at ss_cold
XM1 v1 vg tail tail sg13_hv_pmos w=80u l=2u as=32p ad=32p ps=160.8u pd=160.8u           $ + input; wide: Vsg <= 0.7 V at 1 uA, ss_cold
XM2 dm iramp tail tail sg13_hv_pmos w=80u l=2u as=32p ad=32p ps=160.8u pd=160.8u        $ - input at X; its drain is the diode, so X sees fixed terminals
XM3 dm dm vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ mirror diode: v1 at an lv Vgs leaves the pair >= 0.3 V
XM4 v1 dm vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ mirror
XSV1 v1 enb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u       $ en = 0: second stage off
XSV2 v1 run sv vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u            $ pre: v1 low while run and not d1
XSV3 sv d1b vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u           $ pre: series device
* second stage, class A, 40 uA: the track-start kick draws up to 35 uA through R1
XM6 out v1 s6 vss sg13_lv_nmos w=80u l=2u as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ 20x M3 at 20x the current: no systematic offset
XF6 s6 en1 vss vss sg13_hv_nmos w=40u l=0.45u as=16p ad=16p ps=80.8u pd=80.8u           $ footer: blocks out's path to vss when en = 0
XM7 out ibias vdd vdd sg13_hv_pmos w=20u l=1u m=20 as=8p ad=8p ps=40.8u pd=40.8u        $ 20 units of MB: 40 uA
XCC cz v1 cap_cmim w=22.4u l=22.4u                     $ Miller 0.75 pF: loop crossover 2-2.3 MHz
XRZ out cz vss rppd w=0.5u l=10u                      $ 5.2 kohm: the zero above the crossover

* ---------------- C_R, top plates at X; and X's plate to vss is none: X sees only fixed terminals
XCR1 iramp b cap_cmim w=57.5u l=57.5u                  $ C_R = 2 x 4.97 pF (MIM.g: <= 5,625 um2 a device)
XCR2 iramp b cap_cmim w=57.5u l=57.5u
XWB b vss cparasitic c=50f                            $ estimated: C_R's Metal5 plates over the substrate
XWX iramp vss cparasitic c=10f                        $ estimated wire: X to the pair and the T-switch

* ---------------- T-switch out - m - X; m held at vg while the ramp runs
XS1 out phr m vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ out side: 1 kohm in reset
XS2 m phr iramp vss sg13_hv_nmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u              $ X side, hv and long: a few fA at 85 C
XS3 m run vg vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ shunt: holds m at vg, so XS2 sees Vds ~ 0

* ---------------- plate b: to vst in reset (through R_V), to out from d1 on
XSB2N b phr bv vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ reset only: speed set by R_V
XSB2P b phrb bv vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ reset only
XRV bv vst vss rppd w=0.5u l=100u                     $ 52 kohm: keeps the reset follower's feedback near 1 with the T-switch's 40 kohm
XD1IN d1n d1 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u      $ minimum
XD1IP d1n d1 vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u          $ 2x the NMOS
XSB1N b d1 out vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ in the loop: with the PMOS <= 2 kohm at mid-range, ss_cold
XSB1P b d1n out b sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u       $ well at b: no body effect at mid-range

* ---------------- test switch: out - R1 - o (C_O) - pin; closed from d2 on
* A track start draws up to 2.7 pC into the array: C_O holds it, R1 lets the opamp refill C_O and
* the pin with ~80 ns (35 uA at most) while out, and X behind C_R, move by tens of mV only.
XR1 out o vss rppd w=0.5u l=5.6u                      $ 2.9 kohm: R1 (C_O + 6 pF) ~ 80 ns, 11 of them before the sample
XCO1 o vss cap_cmim w=66.7u l=66.7u                    $ C_O = 3 x 6.67 pF
XCO2 o vss cap_cmim w=66.7u l=66.7u
XCO3 o vss cap_cmim w=66.7u l=66.7u
XTS o d2 pin vdd vss rampgen_tswitch                   $ the test switch, below
XWO out vss cparasitic c=20f                          $ estimated wire

* ---------------- off (en = 0): every node that the switches above leave floating is tied, or the
* whole converter's operating point fails (gmin and source stepping) in normal operation.
* The tie on X sees fixed terminals while the ramp runs (X at vg, gate and source at vss): a
* constant leakage, as the ramp allows. The tail goes to vss, not vdd: with the pair's gates at
* vss (vg and X off) a tail at vdd drew 4.5 uA a side through the pair into the tied v1.
XOX iramp enb vss vss sg13_hv_nmos w=0.3u l=2u as=0.12p ad=0.12p ps=1.4u pd=1.4u        $ long: fA on X at 85 C
XOO out enb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u       $ minimum: out, o, cz
XOB b enb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u         $ minimum
XOM m enb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u         $ minimum
XOT tail enb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u      $ minimum: the pair's sources, at vss like its gates
.ends rampgen

* rampgen_tswitch -- the ramp's test switch from C_O (o) to the input pin, closed while d is
* high. A subcircuit of its own so that a bench of the sampling path loads each pin with it, open.
.subckt rampgen_tswitch o d pin vdd vss
XDIN dn d vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u        $ minimum
XDIP dn d vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u            $ 2x the NMOS
XTN o d pin vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ 9 kohm at most with XTP (mid-range, ss_cold): the kick settles by the sample; 10 fF on the pin
XTP o dn pin vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u        $ 2x the NMOS
.ends rampgen_tswitch
