* refmid -- Nakvel's mid-reference VMID = (VREF + VREFN)/2 and the on-chip VREF decap.
*
* Divider of two equal rhigh poly resistors (1360 ohm/sq): w 0.5 um, l 33 um
* is about 98 kohm each, so 2.5 uA from a 0.5 V VREF (budget <= 3 uA), and a
* 49 kohm source for VMID. Equal, interleaved halves: VMID is set by a ratio,
* within +-25 mV DC at every corner (TC and sheet corners cancel).
* The decaps hold VMID and VREF through a conversion's steps: VMID 12 pF
* (>= 2 Ctot), VREF 22 pF (>= 4 Ctot); VMID's kick at the start of a
* conversion is common mode and recovers within track (tau 0.6 us).
.subckt refmid vref vrefn vmid vdd vss
XRH vref vmid vss rhigh w=0.5u l=33u     $ upper half, 98 kohm
XRL vmid vrefn vss rhigh w=0.5u l=33u    $ lower half, 98 kohm, same shape
XCM vmid vss cap_cmim w=89.4u l=89.4u    $ 12 pF VMID decap (>= 2 Ctot)
XCR vref vss cap_cmim w=121u l=121u      $ 22 pF VREF decap (>= 4 Ctot)
* estimated wire loads: VMID and VREF run along both arrays' drivers
XWM vmid 0 cparasitic c=100f
XWR vref 0 cparasitic c=100f
.ends refmid
