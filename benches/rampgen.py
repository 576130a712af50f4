"""The ramp generator bench: both sides' self-test ramps (ip/rampgen.spice) with the self-test's
bias, at one corner, in one run folder. Plain decks (benches/rampgen_*.sp), two at a time, one
ngspice thread each, on the netlist and corner that signoff gives ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_DIR); the bias is benches/rampgen_bias.sp's choice.

First rampgen_dc, rampgen_ix (once for each kick's levels) and rampgen_off, two at a time:
- rampgen_dc: the current into C_R of each side with its output held at nine levels across the
  low range's span (the sides opposite), the reading's resolution, and X at each level;
- rampgen_ix: the current into X against X's voltage, each side, around vg, with the outputs
  held at a kick's levels;
- rampgen_off: both sides off, the pins swept over 0..VDD: power, and the pins' load.
Then, with X at the levels rampgen_dc found:
- rampgen_ac: the loop's phase margin, P at a level and N opposite, with the test switch and pin
  alone (hold) at the span's ends and middle, and with the bootswitch and array tracking in the
  low and in the full range at the span's ends; C_R from the integrator's transfer;
- rampgen_kick, both ranges, P at the span's ends and middle and N opposite: a track start with
  the array's bottom plates where the last conversion at that level left them; the error at the
  sampling instant against the undisturbed ramp, X's excursion, and from it the charge the
  conversion leaves on C_R.

Figures: pm_deg, slope_spread_pct, kick_lsb, samples_per_code, test_ms, pin_cap_ff,
off_power_nw, and the parts they come from.

    python3 -m benches.rampgen
"""

import concurrent.futures
import math
import os
import re
import sys
import time

from model import blocks

VREF = 0.5
LSB = {"low": 2 * VREF / 1024, "full": 4 * VREF / 1024}   # differential
SPAN = 0.2625               # each side: VCM -+ SPAN over the low range's ramp
STEP = 2 * SPAN / 8         # nine levels a side
T_CONV = 4e-6               # one conversion: 16 clocks of 4 MHz
LEVELS = range(9)
KICK_LEVELS = (0, 4, 8)     # the span's ends and middle
LOADS = {"hold": 0, "track_low": 1, "track_full": 2}
# the loop: P at level j and N opposite, so j = 0 holds both sides at both ends of the span; the
# tracking loads there alone (at tt, ss_cold and ff_hot their margin moved < 0.5 deg over the span)
AC_LEVELS = {"hold": (0, 4), "track_low": (0,), "track_full": (0,)}
RANGES = {"low": 0, "full": 1}
WORKERS = 2


class BenchError(Exception):
    """A deck failed, a figure is missing, or a record makes no sense."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: the bench runs under signoff")
    return value


def probe_netlist(netlist, out):
    """netlist plus rampgen_lb: rampgen with C_R's X plate as an extra port lbx, for the loop's
    double injection. C_R is every cap_cmim of rampgen with a terminal on iramp."""
    try:
        with open(netlist, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as err:
        raise BenchError(f"{netlist}: cannot read ({err.strerror})") from None
    match = re.search(r"^\.subckt rampgen (.*?)$(.*?)^\.ends rampgen\b", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"{netlist}: no .subckt rampgen")
    ports = match.group(1).split()
    if ports[:9] != ["pin", "vg", "vst", "iramp", "ibias", "rst", "en", "vdd", "vss"]:
        raise BenchError(f"{netlist}: rampgen's ports are {ports}, not the bench's")
    body, moved = [], 0
    for line in match.group(2).splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and "cap_cmim" in (w.lower() for w in words) \
                and "iramp" in words[1:3]:
            line = " ".join([words[0]] + ["lbx" if w == "iramp" else w for w in words[1:3]] + words[3:])
            moved += 1
        body.append(line)
    if moved == 0:
        raise BenchError(f"{netlist}: rampgen has no cap_cmim on iramp (C_R) to break the loop at")
    derived = f".subckt rampgen_lb {' '.join(ports)} lbx" + "\n".join(body) + "\n.ends rampgen_lb\n"
    with open(out, "w", encoding="utf-8") as handle:
        handle.write(text.rstrip("\n") + "\n" + derived)


# decks whose every point is checked on its own (a point of a sweep may fall back to ngspice's
# transient op, which stops before X, held through 1 Mohm, is in equilibrium); rampgen_dc reads
# no level at its sweeps' first points, and its two sweeps, each from its own operating point,
# must agree (RESOLUTION_MAX)
SWEPT = ("ix", "off", "dc")     # names, or the stem before "_<level>"
RESOLUTION_MAX = 0.02       # %: a fifth of the slope row's 0.1 %
ERRLOG = "run.err"          # ngspice's stderr, apart from the figures on stdout (run.log)
# operating points a deck may take from ngspice's transient op (gmin and source stepping failed):
# at most one in any deck at tt, ss_cold and ff_hot; with the T-switch's middle node left floating
# the slope deck at ss_cold fell back at point after point (15 points in 4 minutes, still going
# after 14), so a design whose operating point is lost fails after the fourth
MAX_FALLBACKS = 3


def check_log(folder, name):
    """A measure that found no event keeps an old value, and ngspice's transient op (the last
    fallback of an operating point) stops before a slow node settles: either voids the run."""
    for file in ("run.log", ERRLOG):
        with open(os.path.join(folder, name, file), encoding="utf-8", errors="replace") as log:
            for line in log:
                if "failed!" in line or "out of interval" in line:
                    raise BenchError(f"{name}: a measure found no event ({line.strip()}); see {folder}/{name}/{file}")
                if "Transient op started" in line and name.split("_")[0] not in SWEPT:
                    raise BenchError(f"{name}: an operating point fell back to the transient op; see {folder}/{name}/{file}")


def run_all(work, folder, header, netlists):
    """work = {name: (deck, edits, owes, netlist key)}; two at a time; every failure reported."""
    results, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(blocks.run, name, deck, folder, header, netlists[which], edits, owes, errlog=ERRLOG,
                               max_fallbacks=MAX_FALLBACKS): name
                   for name, (deck, edits, owes, which) in work.items()}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                results[name] = future.result()
                check_log(folder, name)
            except (blocks.BlockError, BenchError) as err:
                errors.append(str(err))
    if errors:
        raise BenchError("; ".join(sorted(errors)))
    return results


def levels(vdd):
    """Each side's nine levels: P rising from VCM - SPAN, N falling from VCM + SPAN."""
    vcm = vdd / 2
    return [vcm - SPAN + j * STEP for j in LEVELS], [vcm + SPAN - j * STEP for j in LEVELS]


def plates(vdd, level, rng):
    """The drivers' states the last conversion at this side's level leaves, as the kick deck's
    .param line for each side: the code of the differential input (the other side opposite),
    group Ck on VREF where its bit is 1 on the P side and where it is 0 on the N side, else on
    VREFN; CD on VMID; in the full range C7..C0 on VMID too (only C8 samples)."""
    vcm = vdd / 2
    out = []
    for side in "pn":
        diff = 2 * (level - vcm) if side == "p" else 2 * (vcm - level)
        code = min(1023, max(0, math.floor(diff / LSB[rng]) + 512))
        flags = []
        for g in (8, 7, 6, 5, 4, 3, 2, 1, 0):
            bit = (code >> (g + 1)) & 1                      # Ck follows D(k+1)
            up = bit if side == "p" else 1 - bit
            if rng == "full" and g < 8:
                u, m, n = 0, 1, 0
            else:
                u, m, n = up, 0, 1 - up
            flags.append(f"u{g}{side}={u} m{g}{side}={m} n{g}{side}={n}")
        flags.append(f"ud{side}=0 md{side}=1 nd{side}=0")
        out.append(".param " + " ".join(flags))
    return out


def dc_jobs(vdd):
    owes = [f"{q}_{s}_{j}" for q in ("i", "ia", "x", "vs") for s in "pn" for j in LEVELS]
    lp, ln = levels(vdd)
    ix = {f"ix_{j}": ("benches/rampgen_ix.sp", [(".param levp=0.6 levn=0.6", f".param levp={lp[j]:.9g} levn={ln[j]:.9g}")],
                      ["n"], "cells") for j in KICK_LEVELS}
    return {"dc": ("benches/rampgen_dc.sp", [], owes, "cells"),
            **ix,
            "off": ("benches/rampgen_off.sp", [], ["pmax", "pmax2", "pvdd", "ppin", "ipin"] + [f"c{s}_{k}" for s in "pn" for k in range(5)],
                    "cells")}


def second_jobs(dc, vdd):
    """The AC and kick decks, with X at the levels rampgen_dc found."""
    lp, ln = levels(vdd)
    work = {}
    for label, load in LOADS.items():
        for j in AC_LEVELS[label]:
            owes = [f"{q}_{s}" for q in ("pm", "fc") for s in "pn"] + ["pinp_dc", "pinn_dc"]
            if load == 0:
                owes += ["cr_p", "cr_n"]
            edits = [(".param load=0", f".param load={load}"),
                     (".param levp=0.6 levn=0.6", f".param levp={lp[j]:.9g} levn={ln[j]:.9g}"),
                     (".param vsp=0.2 vsn=0.2 xpn=0.2 xnn=0.2",
                      f".param vsp={dc[f'vs_p_{j}']:.9g} vsn={dc[f'vs_n_{j}']:.9g} "
                      f"xpn={dc[f'x_p_{j}']:.9g} xnn={dc[f'x_n_{j}']:.9g}")]
            work[f"ac_{label}_{j}"] = ("benches/rampgen_ac.sp", edits, owes, "probe")
    for rng, flag in RANGES.items():
        for j in KICK_LEVELS:
            # as in a conversion: P at its level j, N at the opposite level (its own index j)
            pline, _ = plates(vdd, lp[j], rng)
            _, nline = plates(vdd, ln[j], rng)
            edits = [(".param rng=0", f".param rng={flag}"),
                     (".param levp=0.6 levn=0.6", f".param levp={lp[j]:.9g} levn={ln[j]:.9g}"),
                     (".param xpk=0.2 xnk=0.2", f".param xpk={dc[f'x_p_{j}']:.9g} xnk={dc[f'x_n_{j}']:.9g}"),
                     (".param " + " ".join(f"u{g}p=0 m{g}p=1 n{g}p=0" for g in (8, 7, 6, 5, 4, 3, 2, 1, 0, "d")), pline),
                     (".param " + " ".join(f"u{g}n=0 m{g}n=1 n{g}n=0" for g in (8, 7, 6, 5, 4, 3, 2, 1, 0, "d")), nline)]
            owes = ["ps_p", "ps_n", "qs_p", "qs_n", "pa_p", "pa_n", "qa_p", "qa_n", "e_hold_p", "e_hold_n",
                    "xmin_p", "xmin_n", "lev_p", "lev_n"]
            work[f"kick_{rng}_{j}"] = ("benches/rampgen_kick.sp", edits, owes, "cells")
    return work


def read_table(path, columns):
    """A wrdata file with a header row: {column: [values]}."""
    try:
        with open(path, encoding="utf-8") as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as err:
        raise BenchError(f"{path}: cannot read ({err.strerror})") from None
    if len(rows) < 3:
        raise BenchError(f"{path}: {len(rows)} rows")
    head = rows[0]
    try:
        idx = [head.index(c) for c in columns]
        return {c: [float(r[i]) for r in rows[1:]] for c, i in zip(columns, idx)}
    except (ValueError, IndexError) as err:
        raise BenchError(f"{path}: garbled ({err})") from None


def interp(xs, ys, x):
    """Linear interpolation on a monotonic table."""
    if xs[0] > xs[-1]:
        xs, ys = xs[::-1], ys[::-1]
    if not xs[0] <= x <= xs[-1]:
        raise BenchError(f"X at {x:.6g} V is outside the current-against-X table ({xs[0]:.6g}..{xs[-1]:.6g} V)")
    lo, hi = 0, len(xs) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if xs[mid] <= x:
            lo = mid
        else:
            hi = mid
    frac = (x - xs[lo]) / (xs[hi] - xs[lo])
    return ys[lo] + frac * (ys[hi] - ys[lo])


def kick_charge(folder, name, table):
    """The charge one conversion leaves on C_R, a side: the conduction into X, integrated over
    the record, against its value before the kick (the current into X depends on v(X) and, through
    the T-switch's middle node, on the output: the table is taken with the outputs at the kick's
    levels). table = {side: (v list, i list)} from rampgen_ix at those levels."""
    rec = read_table(os.path.join(folder, name, "rampgen_kick_x.txt"), ["time", "v(irpk)", "v(irnk)"])
    times = rec["time"]
    out = {}
    for side, col in (("p", "v(irpk)"), ("n", "v(irnk)")):
        vs, cur = table[side]
        base = interp(vs, cur, rec[col][0])
        total = 0.0
        for n in range(1, len(times)):
            a = interp(vs, cur, rec[col][n - 1]) - base
            b = interp(vs, cur, rec[col][n]) - base
            total += 0.5 * (a + b) * (times[n] - times[n - 1])
        out[side] = total
    return out


def current_table(folder, j):
    """rampgen_ix's current into X against v(X) for each side (rampgen_ix.txt), the outputs at
    the levels j. A point is kept only if X sits where the source puts it (the 1 Mohm drops
    < 1 mV, i.e. < 1 nA): a point left by ngspice's transient op had X 60 mV off and nA in the
    resistor."""
    rec = read_table(os.path.join(folder, f"ix_{j}", "rampgen_ix.txt"), ["v-sweep", "xfp", "ifp", "xfn", "ifn"])
    out = {}
    for side in "pn":
        xs, cur = rec[f"xf{side}"], rec[f"if{side}"]
        keep = [(x, i) for src, x, i in zip(rec["v-sweep"], xs, cur) if abs(src - x) < 1e-3 and abs(i) < 1e-9]
        if len(keep) < 0.8 * len(xs):
            raise BenchError(f"ix_{j}: only {len(keep)} of {len(xs)} points of side {side} hold X where the source puts it")
        out[side] = ([x for x, _ in keep], [i for _, i in keep])
    return out


def figures(runs, folder, vdd):
    dc, off = runs["dc"], runs["off"]
    lp, ln = levels(vdd)

    # ---- the loop
    worst, where, c_r = None, None, []
    for label, load in LOADS.items():
        for j in AC_LEVELS[label]:
            figs = runs[f"ac_{label}_{j}"]
            for side, target in (("p", lp[j]), ("n", ln[j])):
                pm, fc = figs[f"pm_{side}"], figs[f"fc_{side}"]
                if abs(figs[f"pin{side}_dc"] - target) > 10e-3:
                    raise BenchError(f"ac_{label}_{j}: side {side}'s pin sits at {figs[f'pin{side}_dc']:.5f} V, "
                                     f"not at {target:.5f} V")
                if not 1e4 < fc < 1e9 or not -180 < pm < 180:
                    raise BenchError(f"ac_{label}_{j}: side {side}: crossover {fc:g} Hz, margin {pm:g} deg")
                if worst is None or pm < worst:
                    worst, where = pm, f"{label}, side {side} at {target:.4f} V, crossover {fc / 1e6:.2f} MHz"
                if load == 0:
                    c_r.append(figs[f"cr_{side}"])
            print(f"  loop {label}, P at {lp[j]:.4f} V, N at {ln[j]:.4f} V: " + ", ".join(
                f"{s.upper()} {figs[f'pm_{s}']:.1f} deg at {figs[f'fc_{s}'] / 1e6:.2f} MHz" for s in "pn"))
    if not all(5e-12 < c < 20e-12 for c in c_r):
        raise BenchError(f"ac_hold: C_R from the integrator's transfer reads {c_r}")
    cap = sum(c_r) / len(c_r)
    print(f"rampgen: the loop's worst phase margin at {where}")

    # ---- the currents into C_R at the nine levels, and the reading's resolution
    ip = [dc[f"i_p_{j}"] for j in LEVELS]
    i_n = [dc[f"i_n_{j}"] for j in LEVELS]
    res = max(max(abs(dc[f"ia_{s}_{j}"] - dc[f"i_{s}_{j}"]) for j in LEVELS) for s in "pn")
    if not all(i > 0 for i in ip) or not all(i < 0 for i in i_n):
        raise BenchError(f"dc: the ramp currents have the wrong sign (P {ip}, N {i_n})")
    mean_i = (sum(ip) - sum(i_n)) / (2 * len(ip))
    if 100 * res / mean_i > RESOLUTION_MAX:
        raise BenchError(f"dc: the two sweeps' readings differ by {100 * res / mean_i:.3g} % of the ramp "
                         f"current, more than {RESOLUTION_MAX} %: no slope figure")
    print("rampgen: current into C_R, P rising / N falling, at the nine levels (pA): "
          + ", ".join(f"{ip[j] * 1e12:.6f}/{-i_n[j] * 1e12:.6f}" for j in LEVELS))

    # ---- the kicks: error at the sampling instant and charge left on C_R
    tables = {j: current_table(folder, j) for j in KICK_LEVELS}
    kick_lsb, kick_where, side_lsb, hold_lsb = 0.0, None, 0.0, 0.0
    charge = {}
    for rng in RANGES:
        for j in KICK_LEVELS:
            name = f"kick_{rng}_{j}"
            figs = runs[name]
            for side, target in (("p", lp[j]), ("n", ln[j])):
                if abs(figs[f"lev_{side}"] - target) > 10e-3:
                    raise BenchError(f"{name}: side {side} starts at {figs[f'lev_{side}']:.5f} V, not {target:.5f} V")
                if abs(figs[f"pa_{side}"] - figs[f"qa_{side}"]) > 1e-7:
                    raise BenchError(f"{name}: side {side}'s two records part before the plates move "
                                     f"({figs[f'pa_{side}']:.9g} V, {figs[f'qa_{side}']:.9g} V)")
            q = kick_charge(folder, name, tables[j])
            charge[(rng, j)] = q
            err_p = figs["ps_p"] - figs["qs_p"]
            err_n = figs["ps_n"] - figs["qs_n"]
            diff = (err_p - err_n) / LSB[rng]
            if abs(diff) >= kick_lsb:
                kick_lsb, kick_where = abs(diff), f"{rng} range, P at {lp[j]:.4f} V, N at {ln[j]:.4f} V"
            side_lsb = max(side_lsb, 2 * max(abs(err_p), abs(err_n)) / LSB[rng])
            hold_lsb = max(hold_lsb, abs(figs["e_hold_p"] - figs["e_hold_n"]) / LSB[rng])
            print(f"rampgen: kick {rng} range, P at {lp[j]:.4f} V, N at {ln[j]:.4f} V: error at r(4) P "
                  f"{err_p * 1e6:+.2f} uV, N {err_n * 1e6:+.2f} uV, differential {diff:+.4f} LSB (against the "
                  f"ramps in hold P {figs['e_hold_p'] * 1e6:+.2f}, N {figs['e_hold_n'] * 1e6:+.2f} uV); "
                  f"X's dip P {figs['xmin_p'] * 1e3:.1f} mV, N {figs['xmin_n'] * 1e3:.1f} mV; "
                  f"charge left on C_R P {q['p']:.3g} C, N {q['n']:.3g} C")

    # ---- slope of each eighth, with each range's kicks (the charge quadratic in the level). An
    # eighth moves each output by STEP and C_R's voltage by STEP less X's own move (the opamp's
    # finite gain: X follows the output by about 1.5 mV/V), so each side's slope over it is its
    # mean current x STEP / (C_R x (STEP -/+ dX)).
    def quad(values, j):
        (x0, y0), (x1, y1), (x2, y2) = values
        return (y0 * (j - x1) * (j - x2) / ((x0 - x1) * (x0 - x2)) + y1 * (j - x0) * (j - x2) / ((x1 - x0) * (x1 - x2))
                + y2 * (j - x0) * (j - x1) / ((x2 - x0) * (x2 - x1)))
    xp = [dc[f"x_p_{j}"] for j in LEVELS]
    xn = [dc[f"x_n_{j}"] for j in LEVELS]
    spread, spread_where = 0.0, None
    for rng in RANGES:
        qp = [(j, charge[(rng, j)]["p"]) for j in KICK_LEVELS]
        qn = [(j, charge[(rng, j)]["n"]) for j in KICK_LEVELS]
        # each side's rate at level j, as a magnitude: its current plus its kick charge a conversion
        rate_p = [ip[j] + quad(qp, j) / T_CONV for j in LEVELS]
        rate_n = [-(i_n[j] + quad(qn, j) / T_CONV) for j in LEVELS]
        eighths = [(rate_p[k] + rate_p[k + 1]) / 2 * STEP / (STEP - (xp[k + 1] - xp[k]))
                   + (rate_n[k] + rate_n[k + 1]) / 2 * STEP / (STEP + (xn[k + 1] - xn[k])) for k in range(8)]
        mean = sum(eighths) / 8
        for k, e in enumerate(eighths):
            dev = 100 * abs(e / mean - 1)
            if dev >= spread:
                spread, spread_where = dev, f"{rng} range's kicks, eighth {k}"
    print(f"rampgen: largest slope deviation at the {spread_where}")

    diff_slope = 2 * mean_i / cap          # V/s, differential, low range's kicks excluded: ~1e-5 of it
    samples = LSB["low"] / (diff_slope * T_CONV)
    test_ms = 1e3 * 4 * SPAN / diff_slope

    # ---- off state: the sweep up and the sweep down must agree
    if abs(off["pmax"] - off["pmax2"]) > 0.3 * max(off["pmax"], off["pmax2"]) + 1e-9:
        raise BenchError(f"off: the pins' sweep up and down read {off['pmax']:.4g} W and {off['pmax2']:.4g} W")
    pin_cap = max(off[f"c{s}_{k}"] for s in "pn" for k in range(5))

    print(f"pm_deg = {worst:.4g}")
    print(f"slope_spread_pct = {spread:.4g}")
    print(f"slope_resolution_pct = {100 * res / mean_i:.3g}")
    print(f"kick_lsb = {kick_lsb:.4g}")
    print(f"kick_2x_side_lsb = {side_lsb:.4g}")
    print(f"kick_vs_hold_lsb = {hold_lsb:.4g}")
    print(f"samples_per_code = {samples:.4g}")
    print(f"test_ms = {test_ms:.4g}")
    print(f"pin_cap_ff = {pin_cap * 1e15:.4g}")
    print(f"off_power_nw = {max(off['pmax'], off['pmax2']) * 1e9:.4g}")
    print(f"off_power_vdd_nw = {off['pvdd'] * 1e9:.4g}")
    print(f"off_pins_power_nw = {off['ppin'] * 1e9:.4g}")
    print(f"off_pin_leak_na = {off['ipin'] * 1e9:.4g}")
    print(f"cr_pf = {cap * 1e12:.5g}")
    print(f"iramp_pa = {mean_i * 1e12:.6g}")
    print(f"rampgen: worst kick at the {kick_where}")
    xdip = min(runs[f"kick_{r}_{j}"][f"xmin_{s}"] for r in RANGES for j in KICK_LEVELS for s in "pn")
    print(f"kick_xdip_mv = {-xdip * 1e3:.4g}")


def main():
    try:
        header, netlist, folder = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
        try:
            vdd = float(env("SIGNOFF_VDD"))
        except ValueError:
            raise BenchError(f"$SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
        probe = os.path.join(folder, "cells_probe.spice")
        probe_netlist(netlist, probe)
        netlists = {"cells": netlist, "probe": probe}
        start = time.monotonic()
        first = dc_jobs(vdd)
        runs = run_all(first, folder, header, netlists)
        second = second_jobs(runs["dc"], vdd)
        runs.update(run_all(second, folder, header, netlists))
        print(f"rampgen: {len(first) + len(second)} decks, {WORKERS} at a time, in {time.monotonic() - start:.0f} s")
        figures(runs, folder, vdd)
    except (BenchError, blocks.BlockError, OSError) as err:
        print(f"rampgen bench: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
