* refmid -- Nakvel's mid-reference VMID = (VREF + VREFN)/2 and the on-chip VREF decap.
* Equal, same-shape rppd halves: VMID is a ratio, so sheet and TC corners cancel.
* Each MIM decap is split into devices under the kit's MIM.g limit (5,625 um^2 a device).
.subckt refmid vref vrefn vmid vdd vss
* Each conversion pumps VMID toward the input's common mode (the arrays' buses and
* top plates, and in the full range the LSB half under the swinging top plates):
* about +35 / +59 mV (low / full range) over a 220 kohm source, and the divider's
* current drops through VREF's source and expands the transfer. rppd, not rhigh:
* its sheet spreads +-10 % (rhigh +-25 %, tc1 -2300 ppm/K), so the source can be low
* at ss_cold without a large current at ff_hot.
XRH vref vmid vss rppd w=0.5u l=175u      $ 89 kohm: VMID source 44-49 kohm, 2.6-3.1 uA (0.31 mV drop in 100 ohm at ff_hot)
XRL vmid vrefn vss rppd w=0.5u l=175u     $ lower half, same shape; tau 0.55 us on 12 pF
XCM1 vmid vss cap_cmim w=63.2u l=63.2u    $ VMID decap 2 x 6 pF = 12 pF (>= 2 Ctot)
XCM2 vmid vss cap_cmim w=63.2u l=63.2u
XCR1 vref vss cap_cmim w=69.9u l=69.9u    $ VREF decap 3 x 7.3 pF = 22 pF (>= 4 Ctot)
XCR2 vref vss cap_cmim w=69.9u l=69.9u
XCR3 vref vss cap_cmim w=69.9u l=69.9u
XWM vmid 0 cparasitic c=100f              $ estimated wire: VMID runs along both arrays' drivers
XWR vref 0 cparasitic c=100f              $ estimated wire: VREF the same
.ends refmid
