* sar_digital -- the conversion logic (rtl/sar_logic.sv via rtl/sar_cosim.sv) in d_cosim, behind its bridges.
* Needs build/logic/sar_cosim.so (`make logic`) and .param vdd. The d_cosim card names
* that library as $ROOT/build/logic/sar_cosim.so, and ngspice does not expand $ROOT: in a
* deck outside the project's benches, set it to the repository's absolute path first, in
* the repository with
*   sed -i "/^\.model sar_dig_core/s#\$ROOT#$PWD#" ip/sar_digital.spice
* or d_cosim fails to load the library and the logic never runs. The node lists follow the
* port order of the generated Verilator class (rtl/sar_cosim.sv), not the source's.
* tps and mid leave the model inverted and are inverted back in the node list (~node):
* d_cosim holds every output at 0 until the model first runs, and so the all-0 start
* is the hold state (tps = 1, every mid = 1), at the operating point too.
* up8/dn8/mid9 drive C8 ... up0/dn0/mid1 C0; mid0 drives CD.
.subckt sar_digital clk rst_n rng cmp_p cmp_n tps trk trklo cclk
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc test ten trst

* inputs: threshold at vdd/2, like a balanced CMOS inverter; 0.1 ns, a CMOS input stage at this load
ain [clk rst_n rng cmp_p cmp_n test] [dclk drst_n drng dcmp_p dcmp_n dtest] sar_dig_in
.model sar_dig_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=0.1n fall_delay=0.1n

* the logic: one input vector, two output vectors (d, eoc, ten, trst first, then control);
* 0.1 ns, the registers' clock to output
alogic [dclk drst_n drng dcmp_p dcmp_n dtest]
+ [dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 deoc dten dtrst
+  ~dtps dtrk dtrklo dcclk
+  dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0
+  ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0
+  ~dmid9 ~dmid8 ~dmid7 ~dmid6 ~dmid5 ~dmid4 ~dmid3 ~dmid2 ~dmid1 ~dmid0] sar_dig_core
.model sar_dig_core d_cosim simulation="$ROOT/build/logic/sar_cosim.so" delay=0.1n

* outputs: CMOS levels 0 / vdd with the 0.5 ns edges of a small CMOS driver (XSPICE's default is 1 ns)
aout [dtps dtrk dtrklo dcclk
+     dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0
+     ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0
+     dmid9 dmid8 dmid7 dmid6 dmid5 dmid4 dmid3 dmid2 dmid1 dmid0
+     dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 deoc dten dtrst]
+    [tps trk trklo cclk
+     up8 up7 up6 up5 up4 up3 up2 up1 up0
+     dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+     mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+     d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc ten trst] sar_dig_out
.model sar_dig_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=0.5n t_fall=0.5n

.ends sar_digital
