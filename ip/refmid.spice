* refmid -- Nakvel's mid-reference VMID = (VREF + VREFN)/2 and the on-chip VREF decap.
* Equal, same-shape rhigh halves: VMID is a ratio, so sheet and TC corners cancel.
* Each MIM decap is split into devices under the kit's MIM.g limit (5,625 um^2 a device).
.subckt refmid vref vrefn vmid vdd vss
XRH vref vmid vss rhigh w=0.5u l=135u     $ about 400 kohm: 0.63 uA from 0.5 V (was 2.5 uA; its drop through VREF's source expanded the transfer)
XRL vmid vrefn vss rhigh w=0.5u l=135u    $ lower half, same shape; VMID source 200 kohm, tau 2.4 us on 12 pF
XCM1 vmid vss cap_cmim w=63.2u l=63.2u    $ VMID decap 2 x 6 pF = 12 pF (>= 2 Ctot)
XCM2 vmid vss cap_cmim w=63.2u l=63.2u
XCR1 vref vss cap_cmim w=69.9u l=69.9u    $ VREF decap 3 x 7.3 pF = 22 pF (>= 4 Ctot)
XCR2 vref vss cap_cmim w=69.9u l=69.9u
XCR3 vref vss cap_cmim w=69.9u l=69.9u
XWM vmid 0 cparasitic c=100f              $ estimated wire: VMID runs along both arrays' drivers
XWR vref 0 cparasitic c=100f              $ estimated wire: VREF the same
.ends refmid
