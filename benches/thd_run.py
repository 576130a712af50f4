"""The thd bench: benches/thd.sp once a range, the two runs side by side, then
benches/thd_fft.py on both records.

At the converter's 4 us a sample, with the settling run, the 64 recorded samples
and the preamp's window each sample, one range takes about 83,000 timepoints
(57,000-59,000 without the window, three quarters of them on the clock edges);
the two runs side by side took 532-674 s at tt and ss_cold on a loaded machine,
where both ranges in one ngspice run came to 897 s before the window. Each run is the deck as it stands with its list of ranges cut to one;
the bootswitch's stress figures are the larger of the two runs, the LSB half's
gate level comes from the full range. Run by signoff once per corner with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR set; exits non-zero when a
run fails or a figure is missing.

    python3 -m benches.thd_run
"""

import os
import sys
import time

from benches import thd_fft
from model import blocks

DECK = "benches/thd.sp"
RANGES = {"full": "1", "low": "0"}
STRESS = ("boot_vgs_max_v", "boot_vgd_max_v", "boot_vds_max_v")


def env(name):
    value = os.environ.get(name)
    if not value:
        raise blocks.BlockError(f"${name} is not set: the bench runs under signoff")
    return value


def main():
    try:
        header, netlist, folder = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
        jobs = {}
        for r, flag in RANGES.items():
            owes = [*STRESS, f"vmid_{r}_v", f"vmid_drift_{r}_mv", f"vmid_ripple_{r}_mv"]
            if r == "full":
                owes.append("boot_lsbgate_full_max_v")
            jobs[r] = (DECK, [("set ranges = ( 1 0 )", f"set ranges = ( {flag} )")], owes, None)
        start = time.monotonic()
        found = blocks.run_all(jobs, folder, header, netlist, len(jobs))
        print(f"thd: both ranges' runs side by side in {time.monotonic() - start:.0f} s")
    except blocks.BlockError as err:
        print(f"thd bench: {err}", file=sys.stderr)
        return 1
    for r in RANGES:
        for name in (f"vmid_{r}_v", f"vmid_drift_{r}_mv", f"vmid_ripple_{r}_mv"):
            print(f"{name} = {found[r][name]:.6g}")
    for name in STRESS:
        print(f"{name} = {max(found[r][name] for r in RANGES):.6g}")
    print(f"boot_lsbgate_full_max_v = {found['full']['boot_lsbgate_full_max_v']:.6g}")
    records = [os.path.join(folder, r, f"thd_{r}.txt") for r in RANGES]
    return thd_fft.main(["thd_fft", *records])


if __name__ == "__main__":
    sys.exit(main())
