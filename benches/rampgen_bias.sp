* The ramp generator bench's bias, included by every rampgen deck: the port list of testbias.
* rampgen_bias's one instance line chooses the bias: the ideal stand-in below, or testbias.
.subckt rampgen_bias en vref vcm vg vstp vstn irp irn ibp ibn vdd vss
XB en vref vcm vg vstp vstn irp irn ibp ibn vdd vss testbias
.ends rampgen_bias

* The stand-in for testbias: vg = 0.4 VREF (2 pF, 1 kohm), vstp/vstn = VCM -+ 0.525 VREF
* through 125 kohm, 4.5 pA a side from VREF (irp sinks, irn sources), 2 uA sunk from ibp
* and ibn; en = 0: no current, vg at vss, vstp and vstn at VCM.
.subckt rampgen_idealbias en vref vcm vg vstp vstn irp irn ibp ibn vdd vss
BKE ke vss V = min(max(v(en,vss)/{vdd}, 0), 1)
BVG vgi vss V = 0.4*v(vref,vss)*v(ke,vss)
RVG vgi vg 1k
CVG vg vss 2p
BSP vspi vss V = v(vcm,vss) - 0.525*v(vref,vss)*v(ke,vss)
RSP vspi vstp 125k
BSN vsni vss V = v(vcm,vss) + 0.525*v(vref,vss)*v(ke,vss)
RSN vsni vstn 125k
BIRP irp vss I = 9e-12*v(vref,vss)*v(ke,vss)
BIRN vss irn I = 9e-12*v(vref,vss)*v(ke,vss)
BIBP ibp vss I = 2e-6*v(ke,vss)
BIBN ibn vss I = 2e-6*v(ke,vss)
.ends rampgen_idealbias
