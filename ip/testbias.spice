* testbias -- the self-test's bias: the ramp currents, the opamps' bias and the levels vg and vst,
* all made from VREF and VCM (never from VDD: review U5), on only while en = 1.
* Core: A1 holds S at VREF, so MP0 (PMOS, source at vddi) carries I0 = VREF/R0 = 1 uA. Every PMOS
* copy shares MP0's source and gate, and MP0 and the copies that feed the ramp currents are
* cascoded from pc, which follows vddi: their Vsd does not move with VDD, so no copy's current
* does (a lone MP0 left its channel-length modulation, -28 ppm/mV, in irp). Where an NMOS copy
* feeds a PMOS diode, an lv cascode with its gate at VREF holds the copy's drain.
* Levels: I_st = 2.1 I0 = 2.1 VREF/R0 through R_a = R_b = R0/4 about the VCM pin gives
* VCM -+ 0.525 VREF. vg = 0.4 VREF from a divider through the follower A2.
* Ramp currents: 1 uA -> 100 nA by one unit of ten, 100 nA -> 4.5 pA in the last mirrors.
* Units of one ratio are one device shape where a ratio must hold at every corner; the pA
* mirrors are thick-oxide (sg13_hv): the lv models' gate tunnelling is about 1 pA per um2.
* At 85 C the lv NMOS leaks nA per square with Vgs = 0, so every device that blocks VDD, VREF
* or VCM when en = 0 is hv, and the lv PMOS family sits under the hv header XSH.
* en = 0: vddi open; PMOS gates at vdd, NMOS gates at vss; A1's tail open; vg pulled to vss;
* vstp, vstn rest at VCM through R_a, R_b; irp, irn, ibp, ibn carry no current.
.subckt testbias en vref vcm vg vstp vstn irp irn ibp ibn vdd vss
* enable inverter and header (hv: off leakage in fA at 85 C)
XIN enb en vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ minimum: drives a few switch gates
XIP enb en vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ 2x the NMOS
XSH vddi enb vdd vdd sg13_hv_pmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u     $ header: ~5 uA at a few mV drop
* opamps' bias: (VREF - Vgs)/R_B, 0.3-0.8 uA over the corners (A1's tail only)
XRB1 vref rb1 vss rhigh w=0.5u l=68u                  $ 2 x 200 kohm
XRB2 rb1 nb vss rhigh w=0.5u l=68u
XNB nb nb nbs vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ diode: Vgs 0.2-0.35 V
XSB nbs en vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ en = 0: opens NB, A1's tail and XPCN (shared source: ratios kept)
* A1: NMOS pair at VREF (its tail sits at 0.15-0.3 V), PMOS mirror load, output drives MP0's gate
XA1T at nb nbs vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ tail: NB's copy
XA1P a1d s at vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ + input (S): weak inversion, 5 mV of systematic offset is 1 %
XA1M pg vref at vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ - input (VREF)
XA1L a1d a1d vddi vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ load diode
XA1K pg a1d vddi vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ load
XCC pg s cap_cmim w=26u l=26u                          $ Miller 1 pF: splits the pg and S poles
* cascode bias pc: a long PMOS diode from vddi on NB's copy; it puts the cascoded drains
* 0.3-0.6 V below vddi and follows vddi
XPCN pc nb nbs vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ NB's copy, 0.3-0.8 uA
XPCD pc pc vddi vdd sg13_lv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ long: Vsg 0.75-0.95 V
XSP pg en vdd vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ en = 0: PMOS family off
* core resistor R0 = 4 x R_a (rppd: +-10 % sheet, 170 ppm/K; rhigh's +-25 % and -2300 ppm/K
* would leave too few samples a code at ff_hot)
XR01 s r01 vss rppd w=0.5u l=243u                      $ 4 x 125 kohm = 500 kohm: I0 = 1 uA
XR02 r01 r02 vss rppd w=0.5u l=243u
XR03 r02 r03 vss rppd w=0.5u l=243u
XR04 r03 vss vss rppd w=0.5u l=243u
* PMOS family (lv, unit 4/2 um at 100 nA): sources at vddi, gates at pg
XMP0 c0 pg vddi vdd sg13_lv_pmos w=4u l=2u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ 1 uA into R0
XMC0 s pc c0 vdd sg13_lv_pmos w=4u l=1u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ cascode: MP0's Vsd set by pc, not by S
XMPN cn pg vddi vdd sg13_lv_pmos w=4u l=2u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ 1 uA into ND1
XMCN nd1 pc cn vdd sg13_lv_pmos w=4u l=1u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ cascode
XMPS vstn pg vddi vdd sg13_lv_pmos w=4u l=2u m=21 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ I_st = 2.1 uA: Vsd 0.26 V at ss_cold
XMPT a2t pg vddi vdd sg13_lv_pmos w=4u l=2u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ A2's tail 0.4 uA
* one unit: 100 nA into the irp side's last diode
XMPR pr4 pg vddi vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u         $ MP0's unit
XMCR ns2 pc pr4 vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ cascode, MC0's unit
* NMOS family (hv, unit 4/2 um at 100 nA)
XND1 nd1d nd1 vss vss sg13_hv_nmos w=4u l=2u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ diode through XNDC, 1 uA
XNDC nd1 vref nd1d vss sg13_lv_nmos w=4u l=1u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ holds ND1's drain at 0.2-0.35 V, near its copies' drains
XSN1 nd1 enb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ en = 0: NMOS family off
XNBP ibp nd1 vss vss sg13_hv_nmos w=4u l=2u m=20 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ 2 uA
XNBN ibn nd1 vss vss sg13_hv_nmos w=4u l=2u m=20 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ 2 uA
XNS vstp nd1 vss vss sg13_hv_nmos w=4u l=2u m=21 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ I_st = 2.1 uA
* one unit: 100 nA into the irn side's last diode, through a cascode at VREF so that
* its drain stays put while PS2's gate follows VDD
XNR nr4 nd1 vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ ND1's unit
XNRC ps2 vref nr4 vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ cascode: source 0.3-0.5 V
* vst: the string about the VCM pin (rppd, the shape of R0's segments)
XRA vstn vcm vss rppd w=0.5u l=243u                    $ R_a = R0/4: 2.1 uA x 125 kohm = 0.2625 V; 1.25 us on 10 pF
XRBS vcm vstp vss rppd w=0.5u l=243u                   $ R_b
* vg: 0.4 VREF (3:2 divider, rhigh segments) through A2
XRD1 vref rd1 vss rhigh w=0.5u l=68u                   $ 5 x 200 kohm: 0.5 uA from VREF
XRD2 rd1 rd2 vss rhigh w=0.5u l=68u
XRD3 rd2 tap vss rhigh w=0.5u l=68u
XRD4 tap rd4 vss rhigh w=0.5u l=68u
XRD5 rd4 rds vss rhigh w=0.5u l=68u
XSD rds en vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ ~3 kohm against 400 kohm
* A2: PMOS pair at 0.2 V, NMOS mirror, follower
XA2P a2d tap a2t vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u         $ + input (tap)
XA2M vg vg a2t vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u           $ - input (vg)
XA2L a2d a2d vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ load diode
XA2K vg a2d vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ load; vg is its drain
XCG vg vss cap_cmim w=36u l=36u                        $ 2 pF: dominant pole, takes the shunt switches' charge
XSG vg enb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ en = 0: vg to vss
* last mirrors: 254 units 0.5/1 um against one long device (its ratio against the units
* is about 22,000 and moves a few % over the corners; a stack of units would leave inner nodes
* that recharge at pA, for tens of us). The diodes run at 100 nA: their gate charge grows
* with the ratio, so only the current shortens their slew from 0 V after en.
XNS2 ns2 ns2 vss vss sg13_hv_nmos w=0.5u l=1u m=254 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ diode at 100 nA
XSN2 ns2 enb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ en = 0: irp off
XQN irp ns2 vss vss sg13_hv_nmos w=0.5u l=254u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ long, no inner node: 4.5 pA
XPS2 ps2 ps2 vdd vdd sg13_hv_pmos w=0.5u l=1u m=254 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ diode at 100 nA
XSP2 ps2 en vdd vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ en = 0: irn off
XQP irn ps2 vdd vdd sg13_hv_pmos w=0.5u l=48u as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ 48 um: against its units the long PMOS passes less than the NMOS
.ends testbias
