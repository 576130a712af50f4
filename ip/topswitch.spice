* topswitch -- top plates to VCM (and to each other) while tps = 1; they open first at r(4).
* Thick-oxide NMOS switches with a gate doubled to about 2*VDD: an NMOS makes the
* kT/C noise of a resistor (the kit's lv PMOS makes 1.9x 4kT*gds at Vds = 0), its
* drain junction to the substrate is unbiased with the plate at 0 V, and off with
* Vgs = 0 it leaks 9 pA/um at ff_hot (the lv NMOS 1.2 nA/um). The devices that see
* the doubled level are sg13_hv (3.3 V oxide); the lv inverters see only VDD.
* The block also carries the VCM decap.
.subckt topswitch topp topn vcm tps vdd vss
* tps through the block's own gates: td = tps delayed, tb = NOR(tps, td). tb falls
* before td rises and rises only after td has fallen, so the gate is joined to the
* doubled node only while it is doubled and is discharged only once it is not.
XMI1N tpsb tps vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ small: drives one inverter
XMI1P tpsb tps vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ 2x the NMOS for equal edges
XMI2N td tpsb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ drives Cboot's 0.39 pF bottom in about 1 ns
XMI2P td tpsb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u         $ 2x the NMOS
XMO1N tb tps vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ NOR(tps, td): pulls tb low on either input
XMO2N tb td vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO1P no tps vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ series pair: 2x the NMOS
XMO2P tb td no vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* doubler: Cboot charged to VDD while tps = 0; while tps = 1 its bottom rises to VDD
* and its top bp (about 2*VDD) drives the switches' gate g
* The MIM's first terminal (the model's 55 mohm) is on the driven td: on bp it left a two-node
* island with nothing but pA paths, and the operating point failed with tps = 1.
XCB td bp cap_cmim w=16u l=16u                                                                 $ 0.39 pF, about 13x the gate node: g reaches 0.93 of bp
XMC vdd g bp bp sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ recharges Cboot in the 3 us hold; off once g follows bp
XMG g tb bp bp sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ bp to g while tb = 0: 30 fF in about 1 ns
XMD g tb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ discharges g once bp is back at VDD: the sampling edge
* switches: source vcm, bulk vss; g about 2*VDD on, vss off
XMSP topp g vcm vss sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u       $ 1.5 kohm at ss_cold (3.7 kohm*um), 22 pA off at ff_hot
XMSN topn g vcm vss sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u       $ same as XMSP: equal injection on both sides
XMSH topp g topn vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ equalises the plates; narrow, small junctions
* Cboot is charged only while tps = 0, and reset holds tps = 1 from power-up: small lv PMOS
* keepers (gate tpsb, well at VCM) hold the plates at VCM until the doubler has run once.
XMKP topp tpsb vcm vcm sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ 0.5 um: a few % of the switch's conductance in track, so about 3 % more kT/C
XMKN topn tpsb vcm vcm sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ same as XMKP
* VCM decoupling on chip: 10 pF (2 Ctot) against the kick when the plates reconnect
XCVCM1 vcm vss cap_cmim w=57.7u l=57.7u   $ 2 x 5 pF = 10 pF, two devices under MIM.g's 5,625 um^2
XCVCM2 vcm vss cap_cmim w=57.7u l=57.7u
* estimated wire loads
XWG g 0 cparasitic c=10f      $ gate net spanning both plates' switches
XWB bp 0 cparasitic c=5f      $ Cboot to the gate devices
XWT td 0 cparasitic c=5f
XWV vcm 0 cparasitic c=30f    $ VCM route into the block
.ends topswitch
