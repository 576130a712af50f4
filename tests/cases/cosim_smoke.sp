Smoke test of the conversion logic in d_cosim (plain ngspice, no kit models)
* The comparator is replaced by two complementary PWL sources that present
* the decisions of three known codes, 666, 341 and 512, one conversion each:
* decision D(15-n) is applied 40 ns after r(n), inside the cclk-high half,
* as the latch would, and held through f(n) where the logic latches it.
* The code is read from d9..d0 when eoc falls (f(0) of the next conversion;
* d holds until the next f(15)). Prints code1..code3, the times (ns) of the
* first edges of trk, tps (three), mid9, up8, dn8, cclk and eoc, and hold_t0 (1 when
* the outputs hold the hold state at the operating point); a measure that
* finds no event prints nothing for its figure. test rises in conversion 2:
* ten and trst must rise at r(0) of conversion 3 (13.25 us) and trst fall
* three conversions later (25.25 us); the deck exits with status 1 if not.
*
* Timing: r(n) of conversion k at 1.25 us + k*4 us + n*250 ns; rst_n low
* for 1.125 us, released at a falling edge of clk.

.param vdd=1.2
.include ip/sar_digital.spice

* clock 4 MHz, 0.5 ns edges, through 100 ohm
vclk clks 0 pulse(0 {vdd} 0 0.5n 0.5n 124.5n 250n)
rclk clks clk 100
* reset low 1.125 us, then high (at a falling edge of clk)
vrst rsts 0 pwl(0 0 1125n 0 1125.5n {vdd})
rrst rsts rst_n 100
* low range
vrng rng 0 0
* self-test from 10 us (cycle 3 of conversion 2)
vtest test 0 pwl(0 0 10u 0 10.0005u {vdd})
* decisions (cmp_n = D) and their complement
vcmpn cmp_n 0 pwl(0n 0 2790n 0 2790.5n {vdd} 3040n {vdd} 3040.5n 0 3290n 0 3290.5n {vdd}
+ 3540n {vdd} 3540.5n 0 4040n 0 4040.5n {vdd} 4540n {vdd} 4540.5n 0 4790n 0 4790.5n {vdd}
+ 5040n {vdd} 5040.5n 0 7040n 0 7040.5n {vdd} 7290n {vdd} 7290.5n 0 7540n 0 7540.5n {vdd}
+ 7790n {vdd} 7790.5n 0 8040n 0 8040.5n {vdd} 8290n {vdd} 8290.5n 0 8540n 0 8540.5n {vdd}
+ 8790n {vdd} 8790.5n 0 9040n 0 9040.5n {vdd} 11040n {vdd} 11040.5n 0)
vcmpp cmp_p 0 pwl(0n {vdd} 2790n {vdd} 2790.5n 0 3040n 0 3040.5n {vdd} 3290n {vdd} 3290.5n 0
+ 3540n 0 3540.5n {vdd} 4040n {vdd} 4040.5n 0 4540n 0 4540.5n {vdd} 4790n {vdd} 4790.5n 0
+ 5040n 0 5040.5n {vdd} 7040n {vdd} 7040.5n 0 7290n 0 7290.5n {vdd} 7540n {vdd} 7540.5n 0
+ 7790n 0 7790.5n {vdd} 8040n {vdd} 8040.5n 0 8290n 0 8290.5n {vdd} 8540n {vdd} 8540.5n 0
+ 8790n 0 8790.5n {vdd} 9040n {vdd} 9040.5n 0 11040n 0 11040.5n {vdd})

xlogic clk rst_n rng cmp_p cmp_n tps trk trklo cclk
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc test ten trst sar_digital

* each output loads an inverter's gates (about 5 fF)
ctps tps 0 5f
ctrk trk 0 5f
ctrklo trklo 0 5f
ccclk cclk 0 5f
ceoc eoc 0 5f
cd9 d9 0 5f
cd0 d0 0 5f
cup8 up8 0 5f
cdn8 dn8 0 5f
cmid9 mid9 0 5f
cmid0 mid0 0 5f
cten ten 0 5f
ctrst trst 0 5f

.control
set noaskquit
save clk rst_n tps trk trklo cclk eoc d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 up8 dn8 mid9 mid0 ten trst
tran 1n 25.5u
let vth = 0.5 * 1.2
* code read when eoc falls, conversions 1..3
let k = 1
while k <= 3
  meas tran b9 find v(d9) when v(eoc)=vth fall=$&k
  meas tran b8 find v(d8) when v(eoc)=vth fall=$&k
  meas tran b7 find v(d7) when v(eoc)=vth fall=$&k
  meas tran b6 find v(d6) when v(eoc)=vth fall=$&k
  meas tran b5 find v(d5) when v(eoc)=vth fall=$&k
  meas tran b4 find v(d4) when v(eoc)=vth fall=$&k
  meas tran b3 find v(d3) when v(eoc)=vth fall=$&k
  meas tran b2 find v(d2) when v(eoc)=vth fall=$&k
  meas tran b1 find v(d1) when v(eoc)=vth fall=$&k
  meas tran b0 find v(d0) when v(eoc)=vth fall=$&k
  let code = 512*(b9 gt vth) + 256*(b8 gt vth) + 128*(b7 gt vth) + 64*(b6 gt vth) + 32*(b5 gt vth) + 16*(b4 gt vth) + 8*(b3 gt vth) + 4*(b2 gt vth) + 2*(b1 gt vth) + (b0 gt vth)
  echo code$&k = $&code
  unlet b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 code
  meas tran teoc when v(eoc)=vth rise=$&k
  let teoc_ns = teoc * 1e9
  echo eoc_rise$&k = $&teoc_ns
  unlet teoc teoc_ns
  let k = k + 1
end
meas tran ttrk when v(trk)=vth rise=1
let ttrk_ns = ttrk * 1e9
echo trk_rise1 = $&ttrk_ns
* tps falls at r(0) of the first conversion after reset (the top switch's
* doubler charges until f(0)), rises at f(0) and falls at r(4), the sampling instant
meas tran ttps when v(tps)=vth fall=1
let ttps_ns = ttps * 1e9
echo tps_fall1 = $&ttps_ns
meas tran ttpsr when v(tps)=vth rise=1
let ttpsr_ns = ttpsr * 1e9
echo tps_rise1 = $&ttpsr_ns
meas tran ttps2 when v(tps)=vth fall=2
let ttps2_ns = ttps2 * 1e9
echo tps_fall2 = $&ttps2_ns
meas tran tmid9 when v(mid9)=vth fall=2
let tmid9_ns = tmid9 * 1e9
echo mid9_fall2 = $&tmid9_ns
* first moves of C8: up8 at f(6) of conversion 1 (D9 = 1), dn8 at f(6)
* of conversion 2 (D9 = 0); first comparator clock at r(6)
meas tran tup8 when v(up8)=vth rise=1
let tup8_ns = tup8 * 1e9
echo up8_rise1 = $&tup8_ns
meas tran tdn8 when v(dn8)=vth rise=1
let tdn8_ns = tdn8 * 1e9
echo dn8_rise1 = $&tdn8_ns
meas tran tcclk when v(cclk)=vth rise=1
let tcclk_ns = tcclk * 1e9
echo cclk_rise1 = $&tcclk_ns
* hold state at the operating point (time 0): tps, mid9, mid0 high; trk,
* trklo, cclk, up8, dn8, eoc low
let v0 = v(tps)[0] gt vth
let v0 = v0 * (v(mid9)[0] gt vth) * (v(mid0)[0] gt vth)
let v0 = v0 * (v(trk)[0] lt vth) * (v(trklo)[0] lt vth) * (v(cclk)[0] lt vth)
let v0 = v0 * (v(up8)[0] lt vth) * (v(dn8)[0] lt vth) * (v(eoc)[0] lt vth)
let v0 = v0 * (v(ten)[0] lt vth) * (v(trst)[0] lt vth)
echo hold_t0 = $&v0
* the self-test's outputs: ten and trst rise at r(0) of conversion 3 and
* trst falls at r(0) of conversion 6; 0 to 2 ns late through the bridges.
* A measure that finds no edge leaves its time at -1 s, off schedule.
let tten = -1
let ttrst = -1
let ttrstf = -1
meas tran tten when v(ten)=vth rise=1
let tten_ns = tten * 1e9
echo ten_rise1 = $&tten_ns
meas tran ttrst when v(trst)=vth rise=1
let ttrst_ns = ttrst * 1e9
echo trst_rise1 = $&ttrst_ns
meas tran ttrstf when v(trst)=vth fall=1
let ttrstf_ns = ttrstf * 1e9
echo trst_fall1 = $&ttrstf_ns
let late = tten_ns - 13250
let ok = (late ge 0) * (late le 2)
let late = ttrst_ns - 13250
let ok = ok * (late ge 0) * (late le 2)
let late = ttrstf_ns - 25250
let ok = ok * (late ge 0) * (late le 2)
let ok = ok * (v(ten)[length(ten) - 1] gt vth)
echo test_edges = $&ok
if ok < 1
  echo test edges off schedule
  quit 1
end
quit
.endc
.end
