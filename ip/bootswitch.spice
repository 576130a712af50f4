* bootswitch -- one side's gate-boosted bottom-plate sampling switches (IHP SG13G2, sg13_lv)
* Two boosters: booster8 (clock trk) for C8's segment, boosterlo (clock trklo, low
* range only) for the nine segments of C7..C0, CD. In the full range glo is held at
* vss, so no device ever blocks a boosted level with a vss-to-vdd gate (R2).
* The PMOS that reach the boosted level (mpchg, ms2) have their n-well at bp, the
* booster's highest node; the gate's discharge path is a cascode so no device sees
* more than 1.45 V (the gate-to-bulk of a boosted NMOS is exempt).
.subckt bootswitch vin trk trklo b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vdd vss

* ---------------- booster8: clocked by trk, drives C8's segment ----------------
* clock inverters: small, they drive only booster gates (about 10 fF)
XMI1N8 ckb8 trk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 2x the NMOS for a balanced edge; input inverter seen by the logic
XMI1P8 ckb8 trk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* second inverter makes ck8 (drives mx2, mx3, ms1b and the delay inverter)
XMI2N8 ck8 ckb8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI2P8 ck8 ckb8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* Cboot: 20 um x 20 um, about 0.60 pF, ~8x the boosted gate node (switch gate ~25 fF,
* booster devices and wire ~50 fF): gate drive 0.90-0.95*vdd, and the gate's
* ground-referred part (junctions, wire) leaves Vgs within 10% over the input
* range (with 16 um x 16 um the LSB-half gate lost 9.7% from vin 0.04 to 1.04 V)
XCB8 bp8 bn8 cap_cmim w=20u l=20u
* bottom of Cboot to vss in hold; 2 um: at track end it pulls bn (and with it bp
* and, through ms2, the gate) down before the discharge path below opens
XMNBN8 bn8 ckb8 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* top of Cboot to vdd in hold (gate = g8 = vss); n-well at bp, the highest node; 1 um
* recharges the 0.6 pF well within the hold (>= 0.5 us)
XMPCHG8 vdd g8 bp8 bp8 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bn to vin in track (gate boosted): carries only Cboot's charge at track start; 2 um
XMS1_8 bn8 g8 vin vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bn to vin at the clock edge (gate ck, never boosted): supplies the charge that
* the rising gate draws through Cboot before ms1 conducts, so bn does not dip
* below vss (without it bn fell to -0.3 V and mx2, mx3, ms1 saw 1.5 V); 0.7 um: wider
* lifts bn ahead of the gate and bp overshoots (mpchg, ms2 near 1.45 V at ff_hot)
XMS1B8 bn8 ck8 vin vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
* bp to the gate in track (its gate x8 at bn = vin): 2 um charges ~55 fF in < 1 ns;
* n-well at bp
XMS2_8 g8 x8 bp8 bp8 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* x8 held at bn by the boosted gate through track (keeps ms2 on): minimum-ish 0.5 um
XMX1_8 x8 g8 bn8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* x8 pulled to bn at track start, before g8 rises: 0.5 um
XMX2_8 x8 ck8 bn8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* x8 to vdd in hold (ms2 off); well at vdd, x8 never exceeds vdd: 0.5 um
XMX3_8 x8 ck8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* gate discharge: cascode (gate vdd) keeps the boosted level off the lower NMOS.
* While it conducts, m8 can sit no higher than vdd - Vt (~0.6 V), so the gate must
* first fall with bp8 as bn8 is pulled to vss (ms2 still on), and only then
* discharge through this path: the lower pair conducts only when ckb8 AND the
* delayed ckd8 are high. Without the delay m8 fell to 0.6 V with g8 at 2.1 V and
* the cascode saw 1.45-1.67 V. Cascode 2 um, lower pair 0.5 um each (g8 falls
* in ~2 ns once the pair conducts).
XMCAS8 g8 vdd m8 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDIS8 m8 ckb8 d8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDIT8 d8 ckd8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* holds d8 at vss through track: with both pair devices off, ckd8's fall coupled
* d8 to -0.14 V (ff, 1.32 V, 0 C), and XMDIS8 then saw 1.46 V; minimum W
XMDK8 d8 ck8 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* delay inverter from ck8: a narrow 0.15/0.5 um PMOS charging a 24 fF MIM makes
* ckd8 rise ~0.5 ns (ff_hot) to ~2 ns (ss_cold) after ck8 falls, while bn8
* reaches vss in ~0.3 ns. The MIM also swamps the input's coupling: with
* long-channel devices alone on a ~1 fF node, ck8's edges kicked ckd8 0.5 V
* beyond the rails. Its fall at track start only ends the (already open,
* ckb8 low) discharge path.
XMD1N8 ckd8 ck8 vss vss sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD1P8 ckd8 ck8 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCD8 ckd8 vss cap_cmim w=4u l=4u
* lifts m8 to vdd in track so the cascode's Vds stays at g8 - vdd = vin: minimum W
XMPU8 m8 ckb8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------- boosterlo: clocked by trklo, drives C7..C0, CD ----------------
* same sizes as booster8: the nine segments total 13.05 um against C8's 12.8 um
XMI1NL ckbl trklo vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI1PL ckbl trklo vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI2NL ckl ckbl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI2PL ckl ckbl vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCBL bpl bnl cap_cmim w=20u l=20u
XMNBNL bnl ckbl vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPCHGL vdd glo bpl bpl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1_L bnl glo vin vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1BL bnl ckl vin vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMS2_L glo xl bpl bpl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMX1_L xl glo bnl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMX2_L xl ckl bnl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMX3_L xl ckl vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCASL glo vdd ml vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDISL ml ckbl dl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDITL dl ckdl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDKL dl ckl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD1NL ckdl ckl vss vss sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD1PL ckdl ckl vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCDL ckdl vss cap_cmim w=4u l=4u
XMPUL ml ckbl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------- segment switches: NMOS vin -> bk, bulk vss ----------------
* C8, 256 units (2.5 pF): 12.8 um, 61-96 ohm at ss_cold over vin 0.04-1.04 V
* -> Ron*C <= 0.27 ns with caps wcs (budget 1 ns, 380 ohm)
XMSW8 b8 g8 vin vss sg13_lv_nmos w=12.8u l=0.13u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u
* C7, 128 units: 6.4 um (same Ron*C as C8: <= 233 ohm at ss_cold, 0.32 ns)
XMSW7 b7 glo vin vss sg13_lv_nmos w=6.4u l=0.13u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u
* C6, 64 units: 3.2 um
XMSW6 b6 glo vin vss sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
* C5, 32 units: 1.6 um
XMSW5 b5 glo vin vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* C4, 16 units: 0.8 um
XMSW4 b4 glo vin vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* C3, 8 units: 0.4 um
XMSW3 b3 glo vin vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* C2, 4 units: 0.2 um
XMSW2 b2 glo vin vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
* C1, 2 units: 0.1 um by weight, held at the 0.15 um minimum
XMSW1 b1 glo vin vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* C0, 1 unit: 0.15 um minimum
XMSW0 b0 glo vin vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* CD, 1 unit: 0.15 um minimum
XMSWD bd glo vin vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---------------- estimated wire loads ----------------
* boosted gate nets: g8 is one short run; glo spans the nine LSB-half segments
XCWG8 g8 vss cparasitic c=10f
XCWGL glo vss cparasitic c=20f
* Cboot plates to their booster devices
XCWBP8 bp8 vss cparasitic c=3f
XCWBN8 bn8 vss cparasitic c=3f
XCWBPL bpl vss cparasitic c=3f
XCWBNL bnl vss cparasitic c=3f
* segment outputs to the array's bottom-plate bus (the array adds its own routing)
XCWB8 b8 vss cparasitic c=10f
XCWB7 b7 vss cparasitic c=5f
XCWB6 b6 vss cparasitic c=5f
XCWB5 b5 vss cparasitic c=3f
XCWB4 b4 vss cparasitic c=3f
XCWB3 b3 vss cparasitic c=2f
XCWB2 b2 vss cparasitic c=2f
XCWB1 b1 vss cparasitic c=2f
XCWB0 b0 vss cparasitic c=2f
XCWBD bd vss cparasitic c=2f
.ends bootswitch
