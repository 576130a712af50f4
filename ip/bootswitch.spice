* bootswitch -- one side's gate-boosted bottom-plate sampling switches (IHP SG13G2, sg13_lv)
* Two boosters: booster8 (clock trk) for C8's segment, boosterlo (clock trklo, low range
* only) for the nine segments of C7..C0, CD; in the full range glo stays at vss (R2).
* The PMOS that reach the boosted level have their n-well at bp, the booster's highest node.
.subckt bootswitch vin trk trklo b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vdd vss

* ---------------- booster8: clocked by trk, drives C8's segment ----------------
XMI1N8 ckb8 trk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ small: drives only booster gates (~10 fF)
XMI1P8 ckb8 trk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ 2x the NMOS for a balanced edge
XMI2N8 ck8 ckb8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ ck8: drives mx2, mx3, ms1b and the delay inverter
XMI2P8 ck8 ckb8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ 2x the NMOS
XCB8 bp8 bn8 cap_cmim w=20u l=20u   $ 0.60 pF, ~8x the gate node: Vgs within 10 % over the input range
XMNBN8 bn8 ckb8 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ bn to vss in hold; pulls bp and the gate down first at track end
XMPCHG8 vdd g8 bp8 bp8 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ recharges Cboot within the 0.5 us hold; well at bp
XMS1_8 bn8 g8 vin vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ bn to vin in track; carries only Cboot's charge
* Without this edge switch bn fell to -0.3 V at track start and mx2, mx3, ms1 saw 1.5 V.
XMS1B8 bn8 ck8 vin vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u   $ 0.7 um: wider lifts bn ahead of the gate and bp overshoots
XMS2_8 g8 x8 bp8 bp8 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ charges ~55 fF of gate in < 1 ns; well at bp
XMX1_8 x8 g8 bn8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds x8 at bn through track
XMX2_8 x8 ck8 bn8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ x8 to bn at track start, before g8 rises
XMX3_8 x8 ck8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ x8 to vdd in hold
* The gate discharges through a cascode only after bp has fallen (delayed ckd8), else the cascode saw 1.67 V.
XMCAS8 g8 vdd m8 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ cascode, gate at vdd: 2 um
XMDIS8 m8 ckb8 d8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ lower pair: g8 falls in ~2 ns
XMDIT8 d8 ckd8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ lower pair, gated by the delayed clock
* With both pair devices off in track, ckd8's fall coupled d8 to -0.14 V (XMDIS8 at 1.46 V): a keeper holds it.
XMDK8 d8 ck8 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ keeper, minimum W
XMD1N8 ckd8 ck8 vss vss sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ delay inverter: 0.5-2 ns after ck8 falls
XMD1P8 ckd8 ck8 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ narrow long PMOS: the slow rising edge
XCD8 ckd8 vss cap_cmim w=4u l=4u   $ 24 fF: sets the delay, swamps the input's coupling
XMPU8 m8 ckb8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ lifts m8 to vdd in track: cascode Vds = vin

* ---------------- boosterlo: clocked by trklo, drives C7..C0, CD ----------------
* Same sizes as booster8: the nine segments total 13.05 um against C8's 12.8 um.
XMI1NL ckbl trklo vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ as booster8's
XMI1PL ckbl trklo vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ as booster8's
XMI2NL ckl ckbl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ as booster8's
XMI2PL ckl ckbl vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ as booster8's
XCBL bpl bnl cap_cmim w=20u l=20u   $ as booster8's
XMNBNL bnl ckbl vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as booster8's
XMPCHGL vdd glo bpl bpl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as booster8's
XMS1_L bnl glo vin vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as booster8's
XMS1BL bnl ckl vin vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u   $ as booster8's
XMS2_L glo xl bpl bpl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as booster8's
XMX1_L xl glo bnl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as booster8's
XMX2_L xl ckl bnl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as booster8's
XMX3_L xl ckl vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as booster8's
XMCASL glo vdd ml vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as booster8's
XMDISL ml ckbl dl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as booster8's
XMDITL dl ckdl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as booster8's
XMDKL dl ckl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ as booster8's
XMD1NL ckdl ckl vss vss sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ as booster8's
XMD1PL ckdl ckl vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ as booster8's
XCDL ckdl vss cap_cmim w=4u l=4u   $ as booster8's
XMPUL ml ckbl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ as booster8's

* ---------------- segment switches: NMOS vin -> bk, bulk vss ----------------
XMSW8 b8 g8 vin vss sg13_lv_nmos w=12.8u l=0.13u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u   $ C8, 256 units: 61-96 ohm at ss_cold, Ron*C <= 0.27 ns (budget 1 ns)
XMSW7 b7 glo vin vss sg13_lv_nmos w=6.4u l=0.13u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u   $ C7, 128 units: half of C8, same Ron*C
XMSW6 b6 glo vin vss sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u   $ C6, 64 units: by weight
XMSW5 b5 glo vin vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u   $ C5, 32 units: by weight
XMSW4 b4 glo vin vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   $ C4, 16 units: by weight
XMSW3 b3 glo vin vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u   $ C3, 8 units: by weight
XMSW2 b2 glo vin vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u   $ C2, 4 units: by weight
XMSW1 b1 glo vin vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ C1, 2 units: the 0.15 um minimum
XMSW0 b0 glo vin vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ C0, 1 unit: minimum
XMSWD bd glo vin vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ CD, 1 unit: minimum

* ---------------- estimated wire loads ----------------
XCWG8 g8 vss cparasitic c=10f   $ g8: one short run
XCWGL glo vss cparasitic c=20f   $ glo: spans the nine LSB-half segments
XCWBP8 bp8 vss cparasitic c=3f   $ Cboot plate to its booster devices
XCWBN8 bn8 vss cparasitic c=3f   $ Cboot plate to its booster devices
XCWBPL bpl vss cparasitic c=3f   $ Cboot plate to its booster devices
XCWBNL bnl vss cparasitic c=3f   $ Cboot plate to its booster devices
XCWB8 b8 vss cparasitic c=10f   $ segment output to the array's bus
XCWB7 b7 vss cparasitic c=5f   $ segment output to the array's bus
XCWB6 b6 vss cparasitic c=5f   $ segment output to the array's bus
XCWB5 b5 vss cparasitic c=3f   $ segment output to the array's bus
XCWB4 b4 vss cparasitic c=3f   $ segment output to the array's bus
XCWB3 b3 vss cparasitic c=2f   $ segment output to the array's bus
XCWB2 b2 vss cparasitic c=2f   $ segment output to the array's bus
XCWB1 b1 vss cparasitic c=2f   $ segment output to the array's bus
XCWB0 b0 vss cparasitic c=2f   $ segment output to the array's bus
XCWBD bd vss cparasitic c=2f   $ segment output to the array's bus
.ends bootswitch
