"""Command bench `selftest` of signoff/nakvel.toml: the whole converter converting
its own ramps (benches/selftest.sp), one run a preset, four at a time.

The ramps are preset at the centres of the codes either side of a transition: codes 0/1,
511/512 and 1022/1023 in the low range, where the ramps span every code with 5 %
over-range, and 511/512 in the full range, whose ramps span the central codes only
(each side VCM +- 0.2625 V: full-range codes about 243 to 781). Each run prints the
code of its one conversion and the pins' sampled differential; the figure is the
worst |code - (sampled differential / LSB + 511.5)|.
"""

import os
import sys
import time

from model import blocks

DECK = "benches/selftest.sp"
PARAMS = ".param rng=0 vdlsb=0"
# (name, rng, differential in LSB from VCM's): the centres of the codes either side of
# each transition, code c at (c - 511.5) LSB, set 0.402 % wider: a first run at the centres
# read sampled / preset 0.99598 at the four end runs (selftest bench, tt). The ends do not
# follow a gain, though: at +-0.2507 V a side the ramps started at +-0.2478 V (CI run of
# 5484c98, tt), so the end runs land on codes 4/5 and 1018/1019, not 0/1 and 1022/1023
# (signoff/pending, rampgen_start_span).
START_GAIN = 0.99598
PRESETS = [
    (name, rng, code_lsb / START_GAIN) for name, rng, code_lsb in [
        ("low_code_0", 0, -511.5), ("low_code_1", 0, -510.5),
        ("low_code_511", 0, -0.5), ("low_code_512", 0, 0.5),
        ("low_code_1022", 0, 510.5), ("low_code_1023", 0, 511.5),
        ("full_code_511", 1, -0.5), ("full_code_512", 1, 0.5),
    ]
]
OWES = ["code", "code_err_lsb", "sampled_v", "ideal_code", "preset_v"]
WORKERS = 4


def env(name):
    value = os.environ.get(name)
    if not value:
        raise blocks.BlockError(f"${name} is not set: the bench runs under signoff")
    return value


def main():
    try:
        header, netlist, folder = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
        jobs = {name: (DECK, [(PARAMS, f".param rng={rng} vdlsb={vd:.6f}")], OWES, None)
                for name, rng, vd in PRESETS}
        start = time.monotonic()
        runs = blocks.run_all(jobs, folder, header, netlist, WORKERS)
        print(f"selftest: {len(jobs)} runs, {WORKERS} at a time, in {time.monotonic() - start:.0f} s")
    except (blocks.BlockError, OSError) as err:
        print(f"selftest bench: {err}", file=sys.stderr)
        return 1
    worst = 0.0
    for name, _, vd in PRESETS:
        r = runs[name]
        print(f"{name}: preset {vd:+g} LSB, sampled {r['sampled_v'] * 1e3:+.4f} mV, "
              f"ideal {r['ideal_code']:.3f}, code {r['code']:.0f}, error {r['code_err_lsb']:.3f} LSB")
        worst = max(worst, r["code_err_lsb"])
    print(f"code_err_lsb = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
