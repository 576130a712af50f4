* topswitch -- top plates to VCM (and to each other) while tps = 1; they open first at r(4).
* PMOS with the n-well at VCM, not VDD: with the well at VDD the body effect left a
* 20 um switch at 66 kohm at ss_cold. Off, the gate is 0.54-0.66 V above the source
* and the channel does not leak; the plate's drain junction leaks about 0.1 nA at
* ff_hot with the plate at 0 V (budget 0.2 nA), hence the plate on the shared middle
* diffusion. The plate swings 0.0-0.71 V: the junction to the well forward-biases by
* at most 0.1 V. The block also carries the VCM decap.
.subckt topswitch topp topn vcm tps vdd vss
* tps through the block's own inverter: g = not tps, low = switches on
XMIN g tps vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ drives ~70 fF of switch gates in about 1 ns
XMIP g tps vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ 2x the NMOS for equal edges
* switches: d = plate (middle diffusion of 2 fingers), s = vcm, well = vcm
XMSP topp g vcm vcm sg13_lv_pmos w=16u l=0.2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u   $ Ron 2.4 kohm at ss_cold; L 0.2 um for a sharper off state
XMSN topn g vcm vcm sg13_lv_pmos w=16u l=0.2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u   $ same as XMSP: equal injection on both sides
XMSH topp g topn vcm sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ equalises the plates; narrow, small junctions
* VCM decoupling on chip: 10 pF (2 Ctot) against the kick when the plates reconnect
XCVCM1 vcm vss cap_cmim w=57.7u l=57.7u   $ 2 x 5 pF = 10 pF, two devices under MIM.g's 5,625 um^2
XCVCM2 vcm vss cap_cmim w=57.7u l=57.7u
* estimated wire loads
XWG g 0 cparasitic c=20f      $ gate net spanning both plates' switches
XWV vcm 0 cparasitic c=30f    $ VCM route into the block
.ends topswitch
