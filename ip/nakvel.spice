* nakvel -- the whole converter: 10-bit 250 kS/s differential SAR ADC, IHP SG13G2.
* The N side's drivers get up and dn swapped: a decision moves the P side's cap to
* VREF and the N side's to VREFN, or the reverse. The logic's outputs only drive
* inverters inside the blocks.
.include sar_digital.spice

* The converter proper; the macro below adds the production self-test's ramps.
.subckt nakvel_core vinp vinn vcm vref vrefn vdd vss clk rst_n rng test
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc ten trst
* conversion logic and its bridges (the only digital part)
XLOGIC clk rst_n rng cmpp cmpn tps trk trklo cclk up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc test ten trst sar_digital
* sampling switches, one per side
XBP vinp trk trklo b8p b7p b6p b5p b4p b3p b2p b1p b0p bdp vdd vss bootswitch
XBN vinn trk trklo b8n b7n b6n b5n b4n b3n b2n b1n b0n bdn vdd vss bootswitch
* capacitor arrays
XAP topp b8p b7p b6p b5p b4p b3p b2p b1p b0p bdp vss cdac_array
XAN topn b8n b7n b6n b5n b4n b3n b2n b1n b0n bdn vss cdac_array
* top plates to VCM while tps = 1
XTS topp topn vcm tps vdd vss topswitch
* VMID and the VREF decap
XRM vref vrefn vmid vdd vss refmid
* bottom-plate drivers, P side: size = n/256 of the group
XDP8 b8p up8 dn8 mid9 vref vmid vrefn vdd vss refdrv size=1
XDP7 b7p up7 dn7 mid8 vref vmid vrefn vdd vss refdrv size=0.5
XDP6 b6p up6 dn6 mid7 vref vmid vrefn vdd vss refdrv size=0.25
XDP5 b5p up5 dn5 mid6 vref vmid vrefn vdd vss refdrv size=0.125
XDP4 b4p up4 dn4 mid5 vref vmid vrefn vdd vss refdrv size=0.0625
XDP3 b3p up3 dn3 mid4 vref vmid vrefn vdd vss refdrv size=0.03125
XDP2 b2p up2 dn2 mid3 vref vmid vrefn vdd vss refdrv size=0.015625
XDP1 b1p up1 dn1 mid2 vref vmid vrefn vdd vss refdrv size=0.0078125
XDP0 b0p up0 dn0 mid1 vref vmid vrefn vdd vss refdrv size=0.00390625
XDPD bdp vss vss mid0 vref vmid vrefn vdd vss refdrv size=0.00390625
* bottom-plate drivers, N side: up and dn swapped
XDN8 b8n dn8 up8 mid9 vref vmid vrefn vdd vss refdrv size=1
XDN7 b7n dn7 up7 mid8 vref vmid vrefn vdd vss refdrv size=0.5
XDN6 b6n dn6 up6 mid7 vref vmid vrefn vdd vss refdrv size=0.25
XDN5 b5n dn5 up5 mid6 vref vmid vrefn vdd vss refdrv size=0.125
XDN4 b4n dn4 up4 mid5 vref vmid vrefn vdd vss refdrv size=0.0625
XDN3 b3n dn3 up3 mid4 vref vmid vrefn vdd vss refdrv size=0.03125
XDN2 b2n dn2 up2 mid3 vref vmid vrefn vdd vss refdrv size=0.015625
XDN1 b1n dn1 up1 mid2 vref vmid vrefn vdd vss refdrv size=0.0078125
XDN0 b0n dn0 up0 mid1 vref vmid vrefn vdd vss refdrv size=0.00390625
XDND bdn vss vss mid0 vref vmid vrefn vdd vss refdrv size=0.00390625
* comparator: preamp on the top plates, latch into the logic
XPA topp topn pp pn cclk vdd vss preamp
XLA pp pn cmpp cmpn cclk vdd vss latch
* estimated wire loads of the logic's control nets (routed across the macro)
XWC1 tps 0 cparasitic c=20f
XWC2 trk 0 cparasitic c=30f
XWC3 trklo 0 cparasitic c=30f
XWC4 cclk 0 cparasitic c=20f
XWC5 cmpp 0 cparasitic c=10f
XWC6 cmpn 0 cparasitic c=10f
XWC7 pp 0 cparasitic c=5f
XWC8 pn 0 cparasitic c=5f
XWTP topp 0 cparasitic c=150f   $ top-plate trunk from each drawn array to the preamp, shielded (3 % of Ctot)
XWTN topn 0 cparasitic c=150f
XWC9 ten 0 cparasitic c=20f                 $ estimated wire: to the self-test's bias and both ramps
XWC10 trst 0 cparasitic c=20f
.ends nakvel_core

* The macro: the converter, and the production self-test's bias and one ramp a side,
* off (ten = 0) in normal operation, each ramp on its input pin through its test switch.
.subckt nakvel vinp vinn vcm vref vrefn vdd vss clk rst_n rng test
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc
XCORE vinp vinn vcm vref vrefn vdd vss clk rst_n rng test d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc
+ ten trst nakvel_core
XTB ten vref vcm vg vstp vstn irp irn ibp ibn vdd vss testbias
* P rises from VCM - 0.2625 V (its current sunk), N falls from VCM + 0.2625 V (sourced)
XRP vinp vg vstp irp ibp trst ten vdd vss rampgen
XRN vinn vg vstn irn ibn trst ten vdd vss rampgen
* the virtual grounds are pA nodes: their wires from the bias run shielded
XWIP irp 0 cparasitic c=20f
XWIN irn 0 cparasitic c=20f
.ends nakvel
