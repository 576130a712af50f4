# Conversion logic: build of the d_cosim object and the logic's tests.
# Included from the top-level Makefile; paths are relative to the project root.
#
#   make logic        build/logic/sar_cosim.so (Verilator through ngspice's
#                     vlnggen, Verilator's default -Os, no -march=native)
#   make test-logic   self-checking bench of sar_logic in Verilator and Icarus
#                     (the `logic` bench's script), yosys synthesis with no
#                     latch, and the plain-ngspice d_cosim smoke deck

LOGIC_DIR   := build/logic
LOGIC_RTL   := rtl/sar_cosim.sv rtl/sar_logic.sv
LOGIC_SO    := $(LOGIC_DIR)/sar_cosim.so
LOGIC_ROOT  := $(abspath .)
LOGIC_SMOKE := $(LOGIC_DIR)/smoke

.PHONY: logic test-logic test-logic-bench test-logic-synth test-logic-cosim

logic: $(LOGIC_SO)

# vlnggen names its output after a *.v argument; with .sv sources it writes
# ".so" and "_obj_dir" in its working folder, so it runs in a clean folder of
# its own and the object is renamed. Verilator sorts the ports by storage
# size: the checks below fail the build if the d_cosim port order documented
# in rtl/sar_cosim.sv (din; dout_dat, dout_ctl) ever changes.
$(LOGIC_SO): $(LOGIC_RTL) rtl/Makefile.inc
	rm -rf $(LOGIC_DIR)/vlng
	mkdir -p $(LOGIC_DIR)/vlng
	cd $(LOGIC_DIR)/vlng && ngspice -b vlnggen -- -Wall --build-jobs 1 \
	  --top-module sar_cosim $(abspath $(LOGIC_RTL)) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	@test -f $(LOGIC_DIR)/vlng/.so || { tail -20 $(LOGIC_DIR)/vlng/vlnggen.log; \
	  echo "vlnggen made no object"; exit 1; }
	@test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' $(LOGIC_DIR)/vlng/_obj_dir/inputs.h | tr '\n' ' ')" = "din " \
	  || { echo "d_cosim input order changed"; exit 1; }
	@test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' $(LOGIC_DIR)/vlng/_obj_dir/outputs.h | tr '\n' ' ')" = "dout_dat dout_ctl " \
	  || { echo "d_cosim output order changed: see rtl/sar_cosim.sv"; exit 1; }
	cp $(LOGIC_DIR)/vlng/.so $@

test-logic: test-logic-bench test-logic-synth test-logic-cosim

# (a)-(e) of the logic bench in Verilator and Icarus, as signoff runs it
test-logic-bench:
	mkdir -p $(LOGIC_DIR)
	SIGNOFF_DIR=$(LOGIC_DIR) bash tests/logic/logic_bench.sh | tee $(LOGIC_DIR)/logic_bench.log
	@grep -q '^failures = 0$$' $(LOGIC_DIR)/logic_bench.log && \
	 grep -q '^reset_unknown = 0$$' $(LOGIC_DIR)/logic_bench.log \
	  || { echo "logic bench failed"; exit 1; }

# synthesisable, with no latch
test-logic-synth:
	mkdir -p $(LOGIC_DIR)
	yosys -q -l $(LOGIC_DIR)/synth.log -p "read_slang rtl/sar_logic.sv; \
	  synth -top sar_logic; \
	  select -assert-none t:\$$_DLATCH* t:\$$dlatch* t:\$$_SR_* t:\$$sr; stat"
	@echo "synthesis: no latch"

# d_cosim smoke deck: three known codes through the Verilated logic, the hold
# state at the operating point, and the first edges against section 3 of the
# architecture (r(0) = 1250 ns; the bridges and the clock's 100 ohm add
# 0.5-1 ns), the self-test's too: test rises at 10 us, ten and trst at the next
# r(0), trst falls three conversions later
test-logic-cosim: $(LOGIC_SO)
	rm -rf $(LOGIC_SMOKE)
	mkdir -p $(LOGIC_SMOKE)/ip
	sed 's|\$$ROOT|$(LOGIC_ROOT)|g' ip/sar_digital.spice > $(LOGIC_SMOKE)/ip/sar_digital.spice
	sed 's|\$$ROOT|$(LOGIC_ROOT)|g' tests/cases/cosim_smoke.sp > $(LOGIC_SMOKE)/cosim_smoke.sp
	cd $(LOGIC_SMOKE) && ngspice -b cosim_smoke.sp > run.log 2>&1 \
	  || { tail -20 run.log; exit 1; }
	@grep -E '^[a-z0-9_]+ = ' $(LOGIC_SMOKE)/run.log
	@grep -q '^code1 = 666$$' $(LOGIC_SMOKE)/run.log && \
	 grep -q '^code2 = 341$$' $(LOGIC_SMOKE)/run.log && \
	 grep -q '^code3 = 512$$' $(LOGIC_SMOKE)/run.log \
	  || { echo "cosim smoke: codes wrong or missing (expected 666, 341, 512)"; exit 1; }
	@grep -q '^hold_t0 = 1$$' $(LOGIC_SMOKE)/run.log \
	  || { echo "cosim smoke: no hold state at the operating point"; exit 1; }
	@awk 'BEGIN { e["trk_rise1"] = 1375; e["tps_fall1"] = 1250; e["tps_rise1"] = 1375; e["tps_fall2"] = 2250; \
	  e["mid9_fall2"] = 2875; e["up8_rise1"] = 2875; e["dn8_rise1"] = 6875; \
	  e["cclk_rise1"] = 2750; e["eoc_rise1"] = 5125; e["eoc_rise3"] = 13125; \
	  e["ten_rise1"] = 13250; e["trst_rise1"] = 13250; e["trst_fall1"] = 25250 } \
	  $$2 == "=" && ($$1 in e) { t = $$3 - e[$$1]; if (t < 0 || t > 2) bad = bad " " $$1; seen[$$1] = 1 } \
	  END { for (k in e) if (!(k in seen)) bad = bad " " k " (missing)"; \
	        if (bad != "") { print "cosim smoke: edges off schedule:" bad; exit 1 } }' \
	  $(LOGIC_SMOKE)/run.log
	@echo "cosim smoke: codes 666, 341, 512 read at eoc; hold state at time 0; edges on schedule, the self-test's too"
