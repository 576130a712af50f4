"""The converter bench: the whole converter at one corner, in one run folder, and
the error-and-noise model built from those same runs.

Six decks, four at a time, one ngspice thread each, on the netlist and corner that
signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR):
- convert_low, convert_full (benches/convert_low.sp, convert_full.sp): the whole
  converter in transistors with the logic in d_cosim, the sequence of 22
  conversions as two parts: reset, the centres of codes beside every major
  transition and both ends in both ranges, the over-range, the range change,
  reset mid-conversion and the stopped clock. Their codes, the power over the
  low range's steady conversions and VMID's deviation are the transistors'
  figures; their pin levels and eight centre codes a range go to the model;
- thd_low, thd_full (benches/thd.sp cut to one range): the sampling path's held
  tone, 64 samples after the settling run; thd_fft prints the transistors'
  thd_full_dbc and thd_halves_db, and the records give the model its harmonics;
- noise (benches/noise.sp at 85 C) and offset (benches/offset.sp, no mismatch
  sample): the model's Ctot, Cp, comparator and kT/C noise, and threshold.
No whole-converter transient runs twice. The wall time is about the longer convert deck's.

    python3 -m benches.converter
"""

import os
import sys
import time

from benches import thd_fft
from model import bench as model, blocks, code_density
from model.extracted import NetlistError, read_array

CENTRES = [f"centre_{{r}}_{k}" for k in range(8)]
LEVELS = ["vref_{r}_v", "vcm_{r}_v", "vmid_{r}_v"]
THD_DECK = "benches/thd.sp"
THD_RANGES = {"full": "1", "low": "0"}
STRESS = ("boot_vgs_max_v", "boot_vgd_max_v", "boot_vds_max_v")
NOISE_OWES = ["ctot_pf", "cnode_pf", "noise_cmp_top_mv", "noise_ktc_top_mv"]
# four at a time: the convert decks take the longest, each thd deck and then noise or
# offset fit beside them, and three corners at once put 12 ngspice, not 18, on the cores
WORKERS = 4


def jobs():
    """The decks in the order they start: the two longest first, one worker each."""
    out = {
        "convert_full": ("benches/convert_full.sp", [],
                         ["code_error_full_lsb", "vmid_dev_full_mv"]
                         + [f.format(r="full") for f in CENTRES + LEVELS], None),
        "convert_low": ("benches/convert_low.sp", [],
                        ["code_error_low_lsb", "power_uw", "vmid_dev_low_mv"]
                        + [f.format(r="low") for f in CENTRES + LEVELS], None),
    }
    for r, flag in THD_RANGES.items():
        owes = [*STRESS, f"vmid_{r}_v", f"vmid_drift_{r}_mv", f"vmid_ripple_{r}_mv"]
        if r == "full":
            owes.append("boot_lsbgate_full_max_v")
        out[f"thd_{r}"] = (THD_DECK, [("set ranges = ( 1 0 )", f"set ranges = ( {flag} )")], owes, None)
    out["noise"] = ("benches/noise.sp", [], NOISE_OWES, model.NOISE_TEMP)
    out["offset"] = ("benches/offset.sp", [], ["offset_low_mv", "offset_full_mv"], None)
    return out


def transistor_figures(folder, runs):
    """The transistors' figures: codes, power, VMID (convert decks), the bootswitch's
    stress and VMID under the held tone (thd decks), then thd_fft on both records."""
    for part in ("convert_low", "convert_full"):
        with open(os.path.join(folder, part, "run.log"), encoding="utf-8", errors="replace") as log:
            for line in log:
                if line.startswith(("conversion ", "power parts", "Transient ")):
                    print(f"{part}: {line.rstrip()}")
    low, full = runs["convert_low"], runs["convert_full"]
    print("transistors: code_error_lsb, power_uw, vmid_dev_*, thd_*, boot_*; "
          "the model: dnl_*, inl_*, sndr_*, agreement_lsb (model against the transistors' codes)")
    print(f"code_error_lsb = {max(low['code_error_low_lsb'], full['code_error_full_lsb']):g}")
    print(f"power_uw = {low['power_uw']:.6g}")
    print(f"vmid_dev_low_mv = {low['vmid_dev_low_mv']:.4g}")
    print(f"vmid_dev_full_mv = {full['vmid_dev_full_mv']:.4g}")
    print(f"vmid_dev_mv = {max(abs(low['vmid_dev_low_mv']), abs(full['vmid_dev_full_mv'])):.4g}")
    for r in THD_RANGES:
        for name in (f"vmid_{r}_v", f"vmid_drift_{r}_mv", f"vmid_ripple_{r}_mv"):
            print(f"thd_{name} = {runs[f'thd_{r}'][name]:.6g}")
    for name in STRESS:
        print(f"{name} = {max(runs[f'thd_{r}'][name] for r in THD_RANGES):.6g}")
    print(f"boot_lsbgate_full_max_v = {runs['thd_full']['boot_lsbgate_full_max_v']:.6g}")
    records = [os.path.join(folder, f"thd_{r}", f"thd_{r}.txt") for r in THD_RANGES]
    return thd_fft.main(["thd_fft", *records])


def env(name):
    value = os.environ.get(name)
    if not value:
        raise blocks.BlockError(f"${name} is not set: the bench runs under signoff")
    return value


def main():
    try:
        header, netlist, folder = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
        array = read_array(netlist)
        work = jobs()
        start = time.monotonic()
        runs = blocks.run_all(work, folder, header, netlist, WORKERS)
        print(f"converter: {len(work)} decks, {WORKERS} at a time, in {time.monotonic() - start:.0f} s")
        if transistor_figures(folder, runs) != 0:
            return 1
        model.describe_array(array)
        model.model_figures(array, folder, runs)
    except (blocks.BlockError, NetlistError, code_density.RecordError, thd_fft.RecordError, OSError) as err:
        print(f"converter bench: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
