* refdrv -- one bottom-plate driver: b to VREF (up), VREFN (dn), VMID (mid), or open (tracking).
* Break-before-make without gates: each request passes two inverters, the second
* skewed (strong pull-down, weak long pull-up), so a switch turns off in a fraction
* of a nanosecond and on in 1-3 ns. All three switches are NMOS: b follows the input
* up to 1.16 V while its segment tracks, which a PMOS with its well at VREF would
* forward-bias. size = n/256 of the group (1 for C8).
.subckt refdrv b up dn mid vref vmid vrefn vdd vss size=1
.param wref={max(0.15u, 16u*size)}   $ Vgs 0.58 V at ss_cold, Vsb 0.5 V: 44 kohm*um, so 2.8 kohm for C8 (tau <= 7 ns)
.param wmid={max(0.15u, 2u*size)}    $ Vgs 0.83 V at ss_cold: 2.3 kohm*um, 1.1 kohm for C8
.param wrfn={max(0.15u, 1u*size)}    $ Vgs 1.08 V at ss_cold: 0.9 kohm*um, 0.9 kohm for C8
* first inverters (minimum size: each drives one skewed inverter)
XIU1 upb up vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIU2 upb up vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XID1 dnb dn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XID2 dnb dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIM1 midb mid vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIM2 midb mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* skewed second inverters: off fast (1 um NMOS pulls up to 35 fF of gate down
* in < 0.5 ns), on slowly (0.3 um / 0.4 um PMOS: about 10x weaker)
XEU1 en_up upb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEU2 en_up upb vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XED1 en_dn dnb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XED2 en_dn dnb vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEM1 en_mid midb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEM2 en_mid midb vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* the switches (bulk vss)
XSR b en_up vref vss sg13_lv_nmos w={wref} l=0.13u as={wref*0.34u} ad={wref*0.34u} ps={2*(wref+0.34u)} pd={2*(wref+0.34u)}
XSM b en_mid vmid vss sg13_lv_nmos w={wmid} l=0.13u as={wmid*0.34u} ad={wmid*0.34u} ps={2*(wmid+0.34u)} pd={2*(wmid+0.34u)}
XSN b en_dn vrefn vss sg13_lv_nmos w={wrfn} l=0.13u as={wrfn*0.34u} ad={wrfn*0.34u} ps={2*(wrfn+0.34u)} pd={2*(wrfn+0.34u)}
* estimated wire loads: the enables run a few um to their switch
XWU en_up 0 cparasitic c=2f
XWM en_mid 0 cparasitic c=2f
XWN en_dn 0 cparasitic c=2f
.ends refdrv
