# Nakvel -- build and checks.
#
#   make            build the logic, draw the array, run the converter bench at typical,
#                   print its codes
#   make test       everything CI checks: product tests, the logic's tests, and
#                   `signoff run` on every configuration in signoff/ (SIGNOFF FAIL fails)
#   make bench B=x  one bench at typical while designing (signoff sim)
#   make crossings  the blocks' shortest benches at the crossings of the ranges (outside CI)
#   make release    `signoff run --release` on every configuration (outside CI): nothing may be open
#
# `signoff` is a tool this project needs; it is not part of the project.

SIGNOFF ?= signoff
PYTHON  ?= python3
B       ?= converter
CORNER  ?= tt

.PHONY: all converter bench test test-py signoff-run crossings release

all: converter

include rtl/Makefile.inc

converter: logic layout
	$(SIGNOFF) sim signoff/nakvel.toml converter --corner tt | tee build/converter_tt.log
	@grep -E '^convert_(low|full): conversion [0-9]+:' build/signoff/nakvel.sim.converter/spec/converter/tt/command.log

bench: logic layout
	$(SIGNOFF) sim signoff/nakvel.toml $(B) --corner $(CORNER)

test-py:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole, side by side; each one's last line is its verdict
signoff-run: logic
	@mkdir -p build
	@cfgs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	for cfg in $$cfgs; do \
	  name=$$(basename $$cfg .toml); \
	  echo "== signoff run $$cfg (started $$(date +%T))"; \
	  ( $(SIGNOFF) run $$cfg > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.rc ) & \
	done; wait; \
	bad=0; for cfg in $$cfgs; do \
	  name=$$(basename $$cfg .toml); \
	  echo "== signoff run $$cfg (exit $$(cat build/signoff-$$name.rc))"; \
	  cat build/signoff-$$name.log; \
	  last=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "signoff run $$cfg ended with: $$last"; bad=1;; esac; \
	done; exit $$bad

# the release bars on every configuration in signoff/, side by side, outside CI: only a
# last line of SIGNOFF PASS on each is a release; the logs stay in build/release-NAME.log
release: logic layout
	@mkdir -p build
	@cfgs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	for cfg in $$cfgs; do \
	  name=$$(basename $$cfg .toml); \
	  echo "== signoff run $$cfg --release (started $$(date +%T))"; \
	  ( $(SIGNOFF) run $$cfg --release > build/release-$$name.log 2>&1; echo $$? > build/release-$$name.rc ) & \
	done; wait; \
	bad=0; for cfg in $$cfgs; do \
	  name=$$(basename $$cfg .toml); \
	  last=$$(tail -n 1 build/release-$$name.log); \
	  echo "== signoff run $$cfg --release (exit $$(cat build/release-$$name.rc)): $$last"; \
	  case "$$last" in "SIGNOFF PASS"*) ;; *) bad=1;; esac; \
	done; exit $$bad

# the crossings of the specification's ranges, outside CI: run once, recorded in doc/crossings.md
CROSSINGS := ff_lowv_hot,ss_lowv_hot,ss_cold_bcs,ff_hot_wcs,ff_cold
crossings: logic layout
	@mkdir -p build
	$(SIGNOFF) sim crossings/nakvel_crossings.toml comparator noise converter \
	  --corner $(CROSSINGS) --out build/crossings 2>&1 | tee build/crossings.log

test: test-py test-logic signoff-run

# The drawn array: layout/cdac_array.py draws one side's cdac_array with the
# kit's cmim PCell in KLayout and writes build/layout/cdac_array.gds (never
# committed). signoff builds nothing, so the GDS is made before every signoff run.
PDK_ROOT ?= /opt/pdk
KLAYOUT  ?= klayout

.PHONY: layout
# The kit's PCell library writes its preprocessed modules into TMPDIR under fixed names
# (ntap1_code_pre.py) and deletes them after loading, so two drawings at once (the two layout
# faults' builds of signoff/cdac_array.toml) raced on those files: each gets a TMPDIR of its own.
layout:
	@tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  $(KLAYOUT) -zz -r layout/cdac_array.py; rc=$$?; rm -rf $$tmp; exit $$rc

signoff-run: layout

# the logic through the stock OpenROAD flow to a routed block, timed at slow and fast (signoff sim)
.PHONY: flow
flow:
	$(SIGNOFF) sim signoff/nakvel.toml flow --out build/sim-flow
