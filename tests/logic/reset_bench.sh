#!/usr/bin/env bash
# Command bench `logic` of signoff/nakvel.toml: the Icarus reset test of the
# conversion logic. Builds tests/logic/tb_sar_logic.sv with rtl/sar_logic.sv,
# runs it, and prints the one figure it stands for:
#   reset_unknown = outputs still unknown (X or Z) after reset
# A missing tool, a failed build, a bench that did not close, or a missing
# figure exits non-zero: it is never read as zero.
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
command -v iverilog >/dev/null || { echo "iverilog is not on PATH" >&2; exit 2; }
iverilog -g2012 -o "$out/tb_sar_logic.vvp" tests/logic/tb_sar_logic.sv rtl/sar_logic.sv
vvp -n "$out/tb_sar_logic.vvp" > "$out/tb_sar_logic.log" 2>&1 || true
grep -qE '^[0-9]+ passed, [0-9]+ failed$' "$out/tb_sar_logic.log" \
  || { echo "the logic bench did not close; see $out/tb_sar_logic.log" >&2; exit 2; }
line=$(grep -E '^reset_unknown = [0-9]+$' "$out/tb_sar_logic.log" | tail -n 1)
[ -n "$line" ] || { echo "the logic bench printed no reset_unknown" >&2; exit 2; }
echo "$line"
