#!/usr/bin/env bash
# Command bench `logic` of signoff/nakvel.toml: tests/logic/tb_sar_logic.sv
# in Verilator (the simulator d_cosim loads) and in Icarus. Verilator is
# 2-state, so reset_unknown comes from the Icarus run alone; checks and
# failures add up both runs. Verilator starts every flop at a random value of
# a fixed seed. A missing tool, a failed build, a run that did not close, or a
# missing figure exits non-zero: it is never read as zero.
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
src=(tests/logic/tb_sar_logic.sv rtl/sar_logic.sv rtl/sar_cosim.sv)
for f in "${src[@]}"; do
  [ -f "$f" ] || { echo "missing source $f" >&2; exit 2; }
done
for t in verilator iverilog vvp; do
  command -v "$t" >/dev/null || { echo "$t is not on PATH" >&2; exit 2; }
done

# Verilator: one build job, its default -Os (no -march=native); its default
# lint warnings stop the build
rm -rf "$out/vl_tb"
verilator --binary --timing -j 1 --build-jobs 1 --x-assign unique --x-initial unique \
  --top-module tb_sar_logic -Mdir "$out/vl_tb" -o tb_sar_logic "${src[@]}" \
  > "$out/verilator_build.log" 2>&1 \
  || { tail -n 20 "$out/verilator_build.log" >&2; echo "the Verilator build failed" >&2; exit 2; }
rm -f "$out"/vl_tb/*.gch   # 150 MB of precompiled headers, no use once linked
vrc=0
"$out/vl_tb/tb_sar_logic" +verilator+seed+20240611 +verilator+rand+reset+2 \
  > "$out/tb_verilator.log" 2>&1 || vrc=$?

iverilog -g2012 -Wall -o "$out/tb_sar_logic.vvp" "${src[@]}" > "$out/icarus_build.log" 2>&1 \
  || { tail -n 20 "$out/icarus_build.log" >&2; echo "the Icarus build failed" >&2; exit 2; }
irc=0
vvp -n "$out/tb_sar_logic.vvp" > "$out/tb_icarus.log" 2>&1 || irc=$?

# the last value of a figure in a log; none is an error
figure() {
  local v
  v=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$1" | tail -n 1)
  [ -n "$v" ] || { echo "no $2 in $1: the run did not close" >&2; exit 2; }
  echo "$v"
}
vc=$(figure "$out/tb_verilator.log" checks)
vf=$(figure "$out/tb_verilator.log" failures)
ic=$(figure "$out/tb_icarus.log" checks)
if_=$(figure "$out/tb_icarus.log" failures)
ru=$(figure "$out/tb_icarus.log" reset_unknown)
[ "$vc" -gt 0 ] && [ "$ic" -gt 0 ] || { echo "a run made no checks" >&2; exit 2; }
# a run with no failed check must also have ended cleanly
[ "$vf" -gt 0 ] || [ "$vrc" -eq 0 ] || { echo "the Verilator run ended with status $vrc" >&2; exit 2; }
[ "$if_" -gt 0 ] || [ "$irc" -eq 0 ] || { echo "the Icarus run ended with status $irc" >&2; exit 2; }
echo "verilator: $vc checks, $vf failed; icarus: $ic checks, $if_ failed"
echo "reset_unknown = $ru"
echo "checks = $((vc + ic))"
echo "failures = $((vf + if_))"
