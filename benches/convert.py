"""The convert bench: the whole converter in transistors, the logic in d_cosim,
DC inputs at the centres of codes in both ranges.

Its sequence of 22 conversions runs as two decks side by side, one ngspice each,
on the netlist and corner that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST):
- benches/convert_low.sp: conversions 0-10, the low range: the first out of
  reset (R6), the centres beside every major transition and both ends (R1), the
  over-range and the conversion after it (R4), and the power over 1-8;
- benches/convert_full.sp: conversions 10-21: 10 again straight out of reset,
  RNG rising in 11's track with 12 the first in the full range (R3), the full
  range's centres (R1), the reset cut mid-conversion and the stopped and
  restarted clock (S3, R6).
Prints code_error_lsb (the worse part), power_uw (the low part), and VMID's
mean deviation from VREF/2 in each range and the larger of the two (V2).
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import blocks  # noqa: E402

WORKERS = 2
PARTS = {
    "low": ("benches/convert_low.sp", [], ["code_error_low_lsb", "power_uw", "vmid_dev_low_mv"], None),
    "full": ("benches/convert_full.sp", [], ["code_error_full_lsb", "vmid_dev_full_mv"], None),
}


def env(name):
    value = os.environ.get(name)
    if not value:
        raise blocks.BlockError(f"${name} is not set: the bench runs under signoff")
    return value


def main():
    try:
        header, netlist, folder = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
        res = blocks.run_all(PARTS, folder, header, netlist, WORKERS)
    except blocks.BlockError as err:
        print(f"convert bench: {err}", file=sys.stderr)
        return 1
    for part in PARTS:
        with open(os.path.join(folder, part, "run.log"), encoding="utf-8", errors="replace") as log:
            for line in log:
                if line.startswith(("conversion ", "power parts", "Transient ")):
                    print(f"{part}: {line.rstrip()}")
    low, full = res["low"], res["full"]
    dev = max(abs(low["vmid_dev_low_mv"]), abs(full["vmid_dev_full_mv"]))
    print(f"code_error_lsb = {max(low['code_error_low_lsb'], full['code_error_full_lsb']):g}")
    print(f"power_uw = {low['power_uw']:.6g}")
    print(f"vmid_dev_low_mv = {low['vmid_dev_low_mv']:.4g}")
    print(f"vmid_dev_full_mv = {full['vmid_dev_full_mv']:.4g}")
    print(f"vmid_dev_mv = {dev:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
