"""Block simulations of the command benches (converter, model_held): the project's decks, run on the netlist
and corner that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), each in a
folder of its own, one ngspice thread each, a few at a time.

A deck is written as signoff writes its own runs: the deck's title line, the
corner's header, the cells, then the deck's body with the project's includes
inlined and $ROOT set. A deck may be given edits: each names one line that must
occur exactly once, and its replacement. Each run leaves deck.time in its folder:
its wall time and its ngspice's CPU time in seconds (tools/bench_times.py reads it).
"""

import concurrent.futures
import os
import re
import subprocess
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class BlockError(Exception):
    """A block simulation failed or printed no figure it owes."""


def _inline(path, seen=()):
    """The file's lines with `.include` of project files inlined and $ROOT set."""
    if path in seen:
        raise BlockError(f"{path}: includes itself")
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().replace("$ROOT", ROOT).splitlines()
    except OSError as err:
        raise BlockError(f"{path}: cannot read ({err.strerror})") from None
    out = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = words[1].strip("\"'")
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            target = os.path.normpath(target)
            if target.startswith(ROOT + os.sep):
                out.extend(_inline(target, seen + (path,)))
                continue
        out.append(line)
    return out


def compose(deck, header, netlist, edits=(), temp=None):
    """The text of a run deck; edits are (line, replacement) pairs; temp, if given,
    replaces the header's temperature."""
    lines = _inline(os.path.join(ROOT, deck))
    for old, new in edits:
        hits = [i for i, line in enumerate(lines) if line.strip() == old]
        if len(hits) != 1:
            raise BlockError(f"{deck}: the line {old!r} occurs {len(hits)} times, not once")
        lines[hits[0]] = new
    try:
        with open(header, encoding="utf-8") as handle:
            head = handle.read().rstrip("\n")
    except OSError as err:
        raise BlockError(f"{header}: cannot read the corner's header ({err.strerror})") from None
    if temp is not None:
        head, count = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp:g}", head)
        if count != 1:
            raise BlockError(f"{header}: {count} .temp lines, not one")
    if not os.path.isfile(netlist):
        raise BlockError(f"{netlist}: the cells' netlist is missing")
    return "\n".join([lines[0], head, f".include {netlist}"] + lines[1:]) + "\n"


def figures(text):
    """Every `name = number` line of a log; a name printed twice keeps the last."""
    out = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                out[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return out


def run(name, deck, folder, header, netlist, edits=(), owes=(), temp=None):
    """Run one deck in folder/name; return its figures, which must include `owes`."""
    where = os.path.join(folder, name)
    os.makedirs(where, exist_ok=True)
    with open(os.path.join(where, "run.sp"), "w", encoding="utf-8") as handle:
        handle.write(compose(deck, header, netlist, edits, temp))
    start = time.monotonic()
    with open(os.path.join(where, "run.log"), "w", encoding="utf-8") as log:
        proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log,
                                stderr=subprocess.STDOUT)
        # wait4 reaps this child alone and gives its own CPU time (threads run beside it)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    with open(os.path.join(where, "deck.time"), "w", encoding="ascii") as out:
        out.write(f"wall_s {time.monotonic() - start:.1f} cpu_s {usage.ru_utime + usage.ru_stime:.1f}\n")
    done = proc
    with open(os.path.join(where, "run.log"), encoding="utf-8", errors="replace") as log:
        text = log.read()
    if done.returncode != 0:
        raise BlockError(f"{name}: ngspice exited {done.returncode}; see {where}/run.log")
    if re.search(r"^\s*(Error|ERROR)\b", text, re.MULTILINE):
        raise BlockError(f"{name}: the log reports an error; see {where}/run.log")
    found = figures(text)
    missing = [f for f in owes if f not in found]
    if missing:
        raise BlockError(f"{name}: printed no {', '.join(missing)}; see {where}/run.log")
    return found


def run_all(jobs, folder, header, netlist, workers):
    """Run jobs {name: (deck, edits, owes, temp)} side by side; every failure is reported."""
    results, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run, name, deck, folder, header, netlist, edits, owes, temp): name
                   for name, (deck, edits, owes, temp) in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                results[name] = future.result()
            except BlockError as err:
                errors.append(str(err))
    if errors:
        raise BlockError("; ".join(sorted(errors)))
    return results
