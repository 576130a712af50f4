Nakvel rampgen kick: one track start, P at a level and N at the opposite one, against the undisturbed ramp
* As in a conversion: P at its level, N at the opposite one, both pins loaded by the bootswitch
* and its array, one bias for both. X is held at the operating point at the value the slope deck
* found for the level (the bench edits the .param lines below), so each pin starts at its level;
* the hold (a conductance, 10 mS to 1e-18 S within 1 ns; a 1e12 H hold stopped the first time
* step) lets go at once and each side ramps on.
* The array's bottom plates sit on the drivers' stand-ins (refdrv's three switches a group, u, m,
* n = the one to VREF, VMID, VREFN on; the bench edits the .param lines) at the levels the last
* conversion at this level left (VREF or 0 by its bits, CD at VMID) until r(0) = tk - 125 ns,
* when the logic releases the sampling groups; in the full range C7..C0 and CD keep VMID. trk
* (and trklo in the low range) rise at f(0) = tk and fall at f(4) = tk + 1 us, 0.5 ns edges.
* The array's top plates sit at VCM through 1 kohm (the top switch, on while tracking).
* The undisturbed ramp is a second record (ref = 1), the same until tk - 225 ns, when every
* sampling group's plate moves to its pin's level (its VMID source steps there, the group onto
* it), so that the array draws no charge at f(0). The kick's error at the sampling instant,
* r(4) = tk + 875 ns (tps falls), is ps - qs, the pin in the first record less the second.
* (Against the ramp in hold the pin also reads the plates' level: at 85 C the open segment
* switches leak tens of nA from the pin into plates at 0 V, 0.1 mV across the test path's
* 3 kohm, gone once they track; e_hold_* = that reading, for the record.) xmin_* = X's largest
* dip. v(X) over the first record (rampgen_kick_x.txt, to tk + 2.5 us: X is back within 0.3 mV
* of its start 1.5 us after f(4)) gives the bench the charge the conversion leaves on C_R: the
* conduction into X, integrated, with the current into X against v(X) from rampgen_ix (reading
* C_R's charge from the node voltages needs 1e-21 C, 0.1 % of 4.5 pA over 4 us; this record
* holds it to about 1e-17 C at reltol 1e-4, and at reltol 1e-6 one record took over 15 minutes).
* The corner's options (gear, reltol 1e-4) with vntol 1e-9: at vntol 1e-6 two identical sides
* read 33 and 75 uV; abstol 1e-15 stopped the first time step on a driver's branch.
.param rng=0
.param levp=0.6 levn=0.6
.param xpk=0.2 xnk=0.2
.param u8p=0 m8p=1 n8p=0 u7p=0 m7p=1 n7p=0 u6p=0 m6p=1 n6p=0 u5p=0 m5p=1 n5p=0 u4p=0 m4p=1 n4p=0 u3p=0 m3p=1 n3p=0 u2p=0 m2p=1 n2p=0 u1p=0 m1p=1 n1p=0 u0p=0 m0p=1 n0p=0 udp=0 mdp=1 ndp=0
.param u8n=0 m8n=1 n8n=0 u7n=0 m7n=1 n7n=0 u6n=0 m6n=1 n6n=0 u5n=0 m5n=1 n5n=0 u4n=0 m4n=1 n4n=0 u3n=0 m3n=1 n3n=0 u2n=0 m2n=1 n2n=0 u1n=0 m1n=1 n1n=0 u0n=0 m0n=1 n0n=0 udn=0 mdn=1 ndn=0
.param tk=0.5u
.param ref=0
* (the .control's first tran runs to tk + 2.5 us, the second to tk + 0.9 us: change them together)
.include rampgen_bias.sp

* VDD without its 1 ohm: with it, the operating point of the N side's rampgen with the
* bootswitch does not converge (gmin and source stepping fail, ngspice 45, the kit's OSDI MOS)
VVDD vdd 0 {vdd}
VVREF vrefs 0 {vref}
RVREF vrefs vref 100
VVCM vcms 0 {vdd/2}
RVCM vcms vcm 100
VVMID8P vmid8p 0 PWL(0 {vref/2} {tk-225n} {vref/2} {tk-224n} {vref/2 + ref*(levp - vref/2)})
VVMIDLP vmidlp 0 PWL(0 {vref/2} {tk-225n} {vref/2} {tk-224n} {vref/2 + ref*(1-rng)*(levp - vref/2)})
VVMID8N vmid8n 0 PWL(0 {vref/2} {tk-225n} {vref/2} {tk-224n} {vref/2 + ref*(levn - vref/2)})
VVMIDLN vmidln 0 PWL(0 {vref/2} {tk-225n} {vref/2} {tk-224n} {vref/2 + ref*(1-rng)*(levn - vref/2)})
VEN en 0 {vdd}
VRST rst 0 0
* logic levels: trk, trklo; the drivers' release at r(0)
VTRK trk 0 PWL(0 0 {tk} 0 {tk+0.5n} {vdd} {tk+1u} {vdd} {tk+1u+0.5n} 0)
VTRKLO trklo 0 PWL(0 0 {tk} 0 {tk+0.5n} {vdd*(rng==0)} {tk+1u} {vdd*(rng==0)} {tk+1u+0.5n} 0)
VHOLD ghold 0 PWL(0 1 1n 0)
VXPK xhp 0 {xpk}
VXNK xhn 0 {xnk}

* ---- kicked pair and its bias
XBK en vref vcm vgk vstpk vstnk irpk irnk ibpk ibnk vdd 0 rampgen_bias
XRPK pinpk vgk vstpk irpk ibpk rst en vdd 0 rampgen
BHPK irpk xhp I = v(irpk,xhp)*(1e-2*v(ghold) + 1e-18)
CPPK pinpk 0 1p
XBSPK pinpk trk trklo q8p q7p q6p q5p q4p q3p q2p q1p q0p qdp vdd 0 bootswitch
XARPK topp q8p q7p q6p q5p q4p q3p q2p q1p q0p qdp 0 cdac_array
RTOPP topp vcm 1k
XRNK pinnk vgk vstnk irnk ibnk rst en vdd 0 rampgen
BHNK irnk xhn I = v(irnk,xhn)*(1e-2*v(ghold) + 1e-18)
CPNK pinnk 0 1p
XBSNK pinnk trk trklo q8n q7n q6n q5n q4n q3n q2n q1n q0n qdn vdd 0 bootswitch
XARNK topn q8n q7n q6n q5n q4n q3n q2n q1n q0n qdn 0 cdac_array
RTOPN topn vcm 1k
* the drivers' stand-ins, sized as refdrv's switches (VREF 16 um, VMID 2 um, VREFN 1 um for C8,
* by weight, 0.15 um at least): the one at the group's level is on until r(0), the others off
* throughout, so the pin sees their off leakage while it tracks; in the full range C7..C0 and
* CD keep VMID on. Gates at VDD or 0 with 1 ns edges.
XSU8P q8p gu8p vref 0 sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.7u pd=32.7u
VGU8P gu8p 0 PWL(0 {vdd*u8p} {tk-225n} {vdd*u8p} {tk-224n} {vdd*u8p*(1-ref)} {tk-125n} {vdd*u8p*(1-ref)} {tk-124n} 0)
XSM8P q8p gm8p vmid8p 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VGM8P gm8p 0 PWL(0 {vdd*m8p} {tk-225n} {vdd*m8p} {tk-224n} {vdd*max(m8p,ref)} {tk-125n} {vdd*max(m8p,ref)} {tk-124n} 0)
XSN8P q8p gn8p 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VGN8P gn8p 0 PWL(0 {vdd*n8p} {tk-225n} {vdd*n8p} {tk-224n} {vdd*n8p*(1-ref)} {tk-125n} {vdd*n8p*(1-ref)} {tk-124n} 0)
XSU7P q7p gu7p vref 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
VGU7P gu7p 0 PWL(0 {vdd*u7p} {tk-225n} {vdd*u7p} {tk-224n} {vdd*u7p*(1-ref)} {tk-125n} {vdd*u7p*(1-ref)} {tk-124n} 0)
XSM7P q7p gm7p vmidlp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VGM7P gm7p 0 PWL(0 {vdd*m7p} {tk-225n} {vdd*m7p} {tk-224n} {vdd*max(m7p,ref)} {tk-125n} {vdd*max(m7p,ref)} {tk-124n} {vdd*rng})
XSN7P q7p gn7p 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
VGN7P gn7p 0 PWL(0 {vdd*n7p} {tk-225n} {vdd*n7p} {tk-224n} {vdd*n7p*(1-ref)} {tk-125n} {vdd*n7p*(1-ref)} {tk-124n} 0)
XSU6P q6p gu6p vref 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
VGU6P gu6p 0 PWL(0 {vdd*u6p} {tk-225n} {vdd*u6p} {tk-224n} {vdd*u6p*(1-ref)} {tk-125n} {vdd*u6p*(1-ref)} {tk-124n} 0)
XSM6P q6p gm6p vmidlp 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
VGM6P gm6p 0 PWL(0 {vdd*m6p} {tk-225n} {vdd*m6p} {tk-224n} {vdd*max(m6p,ref)} {tk-125n} {vdd*max(m6p,ref)} {tk-124n} {vdd*rng})
XSN6P q6p gn6p 0 0 sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
VGN6P gn6p 0 PWL(0 {vdd*n6p} {tk-225n} {vdd*n6p} {tk-224n} {vdd*n6p*(1-ref)} {tk-125n} {vdd*n6p*(1-ref)} {tk-124n} 0)
XSU5P q5p gu5p vref 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VGU5P gu5p 0 PWL(0 {vdd*u5p} {tk-225n} {vdd*u5p} {tk-224n} {vdd*u5p*(1-ref)} {tk-125n} {vdd*u5p*(1-ref)} {tk-124n} 0)
XSM5P q5p gm5p vmidlp 0 sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
VGM5P gm5p 0 PWL(0 {vdd*m5p} {tk-225n} {vdd*m5p} {tk-224n} {vdd*max(m5p,ref)} {tk-125n} {vdd*max(m5p,ref)} {tk-124n} {vdd*rng})
XSN5P q5p gn5p 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGN5P gn5p 0 PWL(0 {vdd*n5p} {tk-225n} {vdd*n5p} {tk-224n} {vdd*n5p*(1-ref)} {tk-125n} {vdd*n5p*(1-ref)} {tk-124n} 0)
XSU4P q4p gu4p vref 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VGU4P gu4p 0 PWL(0 {vdd*u4p} {tk-225n} {vdd*u4p} {tk-224n} {vdd*u4p*(1-ref)} {tk-125n} {vdd*u4p*(1-ref)} {tk-124n} 0)
XSM4P q4p gm4p vmidlp 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGM4P gm4p 0 PWL(0 {vdd*m4p} {tk-225n} {vdd*m4p} {tk-224n} {vdd*max(m4p,ref)} {tk-125n} {vdd*max(m4p,ref)} {tk-124n} {vdd*rng})
XSN4P q4p gn4p 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGN4P gn4p 0 PWL(0 {vdd*n4p} {tk-225n} {vdd*n4p} {tk-224n} {vdd*n4p*(1-ref)} {tk-125n} {vdd*n4p*(1-ref)} {tk-124n} 0)
XSU3P q3p gu3p vref 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
VGU3P gu3p 0 PWL(0 {vdd*u3p} {tk-225n} {vdd*u3p} {tk-224n} {vdd*u3p*(1-ref)} {tk-125n} {vdd*u3p*(1-ref)} {tk-124n} 0)
XSM3P q3p gm3p vmidlp 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGM3P gm3p 0 PWL(0 {vdd*m3p} {tk-225n} {vdd*m3p} {tk-224n} {vdd*max(m3p,ref)} {tk-125n} {vdd*max(m3p,ref)} {tk-124n} {vdd*rng})
XSN3P q3p gn3p 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGN3P gn3p 0 PWL(0 {vdd*n3p} {tk-225n} {vdd*n3p} {tk-224n} {vdd*n3p*(1-ref)} {tk-125n} {vdd*n3p*(1-ref)} {tk-124n} 0)
XSU2P q2p gu2p vref 0 sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
VGU2P gu2p 0 PWL(0 {vdd*u2p} {tk-225n} {vdd*u2p} {tk-224n} {vdd*u2p*(1-ref)} {tk-125n} {vdd*u2p*(1-ref)} {tk-124n} 0)
XSM2P q2p gm2p vmidlp 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGM2P gm2p 0 PWL(0 {vdd*m2p} {tk-225n} {vdd*m2p} {tk-224n} {vdd*max(m2p,ref)} {tk-125n} {vdd*max(m2p,ref)} {tk-124n} {vdd*rng})
XSN2P q2p gn2p 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGN2P gn2p 0 PWL(0 {vdd*n2p} {tk-225n} {vdd*n2p} {tk-224n} {vdd*n2p*(1-ref)} {tk-125n} {vdd*n2p*(1-ref)} {tk-124n} 0)
XSU1P q1p gu1p vref 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGU1P gu1p 0 PWL(0 {vdd*u1p} {tk-225n} {vdd*u1p} {tk-224n} {vdd*u1p*(1-ref)} {tk-125n} {vdd*u1p*(1-ref)} {tk-124n} 0)
XSM1P q1p gm1p vmidlp 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGM1P gm1p 0 PWL(0 {vdd*m1p} {tk-225n} {vdd*m1p} {tk-224n} {vdd*max(m1p,ref)} {tk-125n} {vdd*max(m1p,ref)} {tk-124n} {vdd*rng})
XSN1P q1p gn1p 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGN1P gn1p 0 PWL(0 {vdd*n1p} {tk-225n} {vdd*n1p} {tk-224n} {vdd*n1p*(1-ref)} {tk-125n} {vdd*n1p*(1-ref)} {tk-124n} 0)
XSU0P q0p gu0p vref 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGU0P gu0p 0 PWL(0 {vdd*u0p} {tk-225n} {vdd*u0p} {tk-224n} {vdd*u0p*(1-ref)} {tk-125n} {vdd*u0p*(1-ref)} {tk-124n} 0)
XSM0P q0p gm0p vmidlp 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGM0P gm0p 0 PWL(0 {vdd*m0p} {tk-225n} {vdd*m0p} {tk-224n} {vdd*max(m0p,ref)} {tk-125n} {vdd*max(m0p,ref)} {tk-124n} {vdd*rng})
XSN0P q0p gn0p 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGN0P gn0p 0 PWL(0 {vdd*n0p} {tk-225n} {vdd*n0p} {tk-224n} {vdd*n0p*(1-ref)} {tk-125n} {vdd*n0p*(1-ref)} {tk-124n} 0)
XSUDP qdp gudp vref 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGUDP gudp 0 PWL(0 {vdd*udp} {tk-225n} {vdd*udp} {tk-224n} {vdd*udp*(1-ref)} {tk-125n} {vdd*udp*(1-ref)} {tk-124n} 0)
XSMDP qdp gmdp vmidlp 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGMDP gmdp 0 PWL(0 {vdd*mdp} {tk-225n} {vdd*mdp} {tk-224n} {vdd*max(mdp,ref)} {tk-125n} {vdd*max(mdp,ref)} {tk-124n} {vdd*rng})
XSNDP qdp gndp 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGNDP gndp 0 PWL(0 {vdd*ndp} {tk-225n} {vdd*ndp} {tk-224n} {vdd*ndp*(1-ref)} {tk-125n} {vdd*ndp*(1-ref)} {tk-124n} 0)
XSU8N q8n gu8n vref 0 sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.7u pd=32.7u
VGU8N gu8n 0 PWL(0 {vdd*u8n} {tk-225n} {vdd*u8n} {tk-224n} {vdd*u8n*(1-ref)} {tk-125n} {vdd*u8n*(1-ref)} {tk-124n} 0)
XSM8N q8n gm8n vmid8n 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VGM8N gm8n 0 PWL(0 {vdd*m8n} {tk-225n} {vdd*m8n} {tk-224n} {vdd*max(m8n,ref)} {tk-125n} {vdd*max(m8n,ref)} {tk-124n} 0)
XSN8N q8n gn8n 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VGN8N gn8n 0 PWL(0 {vdd*n8n} {tk-225n} {vdd*n8n} {tk-224n} {vdd*n8n*(1-ref)} {tk-125n} {vdd*n8n*(1-ref)} {tk-124n} 0)
XSU7N q7n gu7n vref 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
VGU7N gu7n 0 PWL(0 {vdd*u7n} {tk-225n} {vdd*u7n} {tk-224n} {vdd*u7n*(1-ref)} {tk-125n} {vdd*u7n*(1-ref)} {tk-124n} 0)
XSM7N q7n gm7n vmidln 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VGM7N gm7n 0 PWL(0 {vdd*m7n} {tk-225n} {vdd*m7n} {tk-224n} {vdd*max(m7n,ref)} {tk-125n} {vdd*max(m7n,ref)} {tk-124n} {vdd*rng})
XSN7N q7n gn7n 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
VGN7N gn7n 0 PWL(0 {vdd*n7n} {tk-225n} {vdd*n7n} {tk-224n} {vdd*n7n*(1-ref)} {tk-125n} {vdd*n7n*(1-ref)} {tk-124n} 0)
XSU6N q6n gu6n vref 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
VGU6N gu6n 0 PWL(0 {vdd*u6n} {tk-225n} {vdd*u6n} {tk-224n} {vdd*u6n*(1-ref)} {tk-125n} {vdd*u6n*(1-ref)} {tk-124n} 0)
XSM6N q6n gm6n vmidln 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
VGM6N gm6n 0 PWL(0 {vdd*m6n} {tk-225n} {vdd*m6n} {tk-224n} {vdd*max(m6n,ref)} {tk-125n} {vdd*max(m6n,ref)} {tk-124n} {vdd*rng})
XSN6N q6n gn6n 0 0 sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
VGN6N gn6n 0 PWL(0 {vdd*n6n} {tk-225n} {vdd*n6n} {tk-224n} {vdd*n6n*(1-ref)} {tk-125n} {vdd*n6n*(1-ref)} {tk-124n} 0)
XSU5N q5n gu5n vref 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VGU5N gu5n 0 PWL(0 {vdd*u5n} {tk-225n} {vdd*u5n} {tk-224n} {vdd*u5n*(1-ref)} {tk-125n} {vdd*u5n*(1-ref)} {tk-124n} 0)
XSM5N q5n gm5n vmidln 0 sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
VGM5N gm5n 0 PWL(0 {vdd*m5n} {tk-225n} {vdd*m5n} {tk-224n} {vdd*max(m5n,ref)} {tk-125n} {vdd*max(m5n,ref)} {tk-124n} {vdd*rng})
XSN5N q5n gn5n 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGN5N gn5n 0 PWL(0 {vdd*n5n} {tk-225n} {vdd*n5n} {tk-224n} {vdd*n5n*(1-ref)} {tk-125n} {vdd*n5n*(1-ref)} {tk-124n} 0)
XSU4N q4n gu4n vref 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VGU4N gu4n 0 PWL(0 {vdd*u4n} {tk-225n} {vdd*u4n} {tk-224n} {vdd*u4n*(1-ref)} {tk-125n} {vdd*u4n*(1-ref)} {tk-124n} 0)
XSM4N q4n gm4n vmidln 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGM4N gm4n 0 PWL(0 {vdd*m4n} {tk-225n} {vdd*m4n} {tk-224n} {vdd*max(m4n,ref)} {tk-125n} {vdd*max(m4n,ref)} {tk-124n} {vdd*rng})
XSN4N q4n gn4n 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGN4N gn4n 0 PWL(0 {vdd*n4n} {tk-225n} {vdd*n4n} {tk-224n} {vdd*n4n*(1-ref)} {tk-125n} {vdd*n4n*(1-ref)} {tk-124n} 0)
XSU3N q3n gu3n vref 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
VGU3N gu3n 0 PWL(0 {vdd*u3n} {tk-225n} {vdd*u3n} {tk-224n} {vdd*u3n*(1-ref)} {tk-125n} {vdd*u3n*(1-ref)} {tk-124n} 0)
XSM3N q3n gm3n vmidln 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGM3N gm3n 0 PWL(0 {vdd*m3n} {tk-225n} {vdd*m3n} {tk-224n} {vdd*max(m3n,ref)} {tk-125n} {vdd*max(m3n,ref)} {tk-124n} {vdd*rng})
XSN3N q3n gn3n 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGN3N gn3n 0 PWL(0 {vdd*n3n} {tk-225n} {vdd*n3n} {tk-224n} {vdd*n3n*(1-ref)} {tk-125n} {vdd*n3n*(1-ref)} {tk-124n} 0)
XSU2N q2n gu2n vref 0 sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
VGU2N gu2n 0 PWL(0 {vdd*u2n} {tk-225n} {vdd*u2n} {tk-224n} {vdd*u2n*(1-ref)} {tk-125n} {vdd*u2n*(1-ref)} {tk-124n} 0)
XSM2N q2n gm2n vmidln 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGM2N gm2n 0 PWL(0 {vdd*m2n} {tk-225n} {vdd*m2n} {tk-224n} {vdd*max(m2n,ref)} {tk-125n} {vdd*max(m2n,ref)} {tk-124n} {vdd*rng})
XSN2N q2n gn2n 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGN2N gn2n 0 PWL(0 {vdd*n2n} {tk-225n} {vdd*n2n} {tk-224n} {vdd*n2n*(1-ref)} {tk-125n} {vdd*n2n*(1-ref)} {tk-124n} 0)
XSU1N q1n gu1n vref 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGU1N gu1n 0 PWL(0 {vdd*u1n} {tk-225n} {vdd*u1n} {tk-224n} {vdd*u1n*(1-ref)} {tk-125n} {vdd*u1n*(1-ref)} {tk-124n} 0)
XSM1N q1n gm1n vmidln 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGM1N gm1n 0 PWL(0 {vdd*m1n} {tk-225n} {vdd*m1n} {tk-224n} {vdd*max(m1n,ref)} {tk-125n} {vdd*max(m1n,ref)} {tk-124n} {vdd*rng})
XSN1N q1n gn1n 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGN1N gn1n 0 PWL(0 {vdd*n1n} {tk-225n} {vdd*n1n} {tk-224n} {vdd*n1n*(1-ref)} {tk-125n} {vdd*n1n*(1-ref)} {tk-124n} 0)
XSU0N q0n gu0n vref 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGU0N gu0n 0 PWL(0 {vdd*u0n} {tk-225n} {vdd*u0n} {tk-224n} {vdd*u0n*(1-ref)} {tk-125n} {vdd*u0n*(1-ref)} {tk-124n} 0)
XSM0N q0n gm0n vmidln 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGM0N gm0n 0 PWL(0 {vdd*m0n} {tk-225n} {vdd*m0n} {tk-224n} {vdd*max(m0n,ref)} {tk-125n} {vdd*max(m0n,ref)} {tk-124n} {vdd*rng})
XSN0N q0n gn0n 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGN0N gn0n 0 PWL(0 {vdd*n0n} {tk-225n} {vdd*n0n} {tk-224n} {vdd*n0n*(1-ref)} {tk-125n} {vdd*n0n*(1-ref)} {tk-124n} 0)
XSUDN qdn gudn vref 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGUDN gudn 0 PWL(0 {vdd*udn} {tk-225n} {vdd*udn} {tk-224n} {vdd*udn*(1-ref)} {tk-125n} {vdd*udn*(1-ref)} {tk-124n} 0)
XSMDN qdn gmdn vmidln 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGMDN gmdn 0 PWL(0 {vdd*mdn} {tk-225n} {vdd*mdn} {tk-224n} {vdd*max(mdn,ref)} {tk-125n} {vdd*max(mdn,ref)} {tk-124n} {vdd*rng})
XSNDN qdn gndn 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
VGNDN gndn 0 PWL(0 {vdd*ndn} {tk-225n} {vdd*ndn} {tk-224n} {vdd*ndn*(1-ref)} {tk-125n} {vdd*ndn*(1-ref)} {tk-124n} 0)


.option vntol=1e-9
.csparam ctk={tk}
.control
set num_threads=1
let ta = 100e-9
let tb = ctk - 126e-9
let ts = ctk + 875e-9
let tw = ctk + 1e-6
tran 0.5n 3u 0 5n
meas tran pa_p find v(pinpk) at=$&ta
meas tran pb_p find v(pinpk) at=$&tb
meas tran ps_p find v(pinpk) at=$&ts
meas tran pa_n find v(pinnk) at=$&ta
meas tran pb_n find v(pinnk) at=$&tb
meas tran ps_n find v(pinnk) at=$&ts
meas tran xb_p find v(irpk) at=$&tb
meas tran xb_n find v(irnk) at=$&tb
let e_hold_p = ps_p - pb_p - (pb_p - pa_p)*(ts - tb)/(tb - ta)
let e_hold_n = ps_n - pb_n - (pb_n - pa_n)*(ts - tb)/(tb - ta)
let dxp = v(irpk) - xb_p
let dxn = v(irnk) - xb_n
meas tran xmin_p min dxp from=$&tb to=$&tw
meas tran xmin_n min dxn from=$&tb to=$&tw
meas tran xmax_p max dxp from=$&tb to=$&tw
meas tran xmax_n max dxn from=$&tb to=$&tw
meas tran lev_p find v(pinpk) at=$&tb
meas tran lev_n find v(pinnk) at=$&tb
print ps_p ps_n pa_p pa_n e_hold_p e_hold_n xmin_p xmin_n xmax_p xmax_n lev_p lev_n
set wr_singlescale
set wr_vecnames
wrdata rampgen_kick_x.txt v(irpk) v(irnk)
* the same record with every plate moved to the level before r(0): no charge from the array
alterparam ref=1
reset
tran 0.5n 1.4u 0 5n
meas tran qa_p find v(pinpk) at=$&ta
meas tran qb_p find v(pinpk) at=$&tb
meas tran qs_p find v(pinpk) at=$&ts
meas tran qa_n find v(pinnk) at=$&ta
meas tran qb_n find v(pinnk) at=$&tb
meas tran qs_n find v(pinnk) at=$&ts
print qs_p qs_n qa_p qa_n
.endc
.end
