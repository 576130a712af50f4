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


FALLBACK = "Note: Transient op started"   # ngspice's last resort for an operating point


def run(name, deck, folder, header, netlist, edits=(), owes=(), temp=None, errlog=None,
        max_fallbacks=None):
    """Run one deck in folder/name; return its figures, which must include `owes`. With errlog
    (a file name), ngspice's stderr goes to that file of the run's folder and its stdout alone to
    run.log: in one file a note on stderr can land inside a figure's line while stdout is
    buffered (the rampgen bench's off deck read "ppin = 1Note: Starting dynamic gmin stepping").
    With max_fallbacks (a count; needs errlog), ngspice is stopped once more operating points
    than that have fallen back to its transient op (gmin and source stepping failed), and the
    run fails: a sweep that loses its operating point at point after point ends there."""
    if max_fallbacks is not None and not errlog:
        raise BlockError(f"{name}: max_fallbacks counts notes on stderr and needs errlog")
    where = os.path.join(folder, name)
    os.makedirs(where, exist_ok=True)
    with open(os.path.join(where, "run.sp"), "w", encoding="utf-8") as handle:
        handle.write(compose(deck, header, netlist, edits, temp))
    start = time.monotonic()
    logs = ["run.log"] + ([errlog] if errlog else [])
    fallbacks = 0
    with open(os.path.join(where, "run.log"), "w", encoding="utf-8") as log, \
            open(os.path.join(where, errlog) if errlog else os.devnull, "w", encoding="utf-8") as err:
        proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log,
                                stderr=err if errlog else subprocess.STDOUT)
        # wait4 reaps this child alone and gives its own CPU time (threads run beside it)
        while True:
            pid, status, usage = os.wait4(proc.pid, os.WNOHANG if max_fallbacks is not None else 0)
            if pid:
                break
            with open(os.path.join(where, errlog), encoding="utf-8", errors="replace") as seen:
                fallbacks = seen.read().count(FALLBACK)
            if fallbacks > max_fallbacks:
                proc.kill()
                _, status, usage = os.wait4(proc.pid, 0)
                break
            time.sleep(0.5)
        proc.returncode = os.waitstatus_to_exitcode(status)
    with open(os.path.join(where, "deck.time"), "w", encoding="ascii") as out:
        out.write(f"wall_s {time.monotonic() - start:.1f} cpu_s {usage.ru_utime + usage.ru_stime:.1f}\n")
    done = proc
    texts = []
    for file in logs:
        with open(os.path.join(where, file), encoding="utf-8", errors="replace") as log:
            texts.append(log.read())
    text = texts[0]
    if max_fallbacks is not None and fallbacks > max_fallbacks:
        raise BlockError(f"{name}: ngspice stopped after {fallbacks} operating points fell back to its "
                         f"transient op (at most {max_fallbacks}); see {where}/{' and '.join(logs)}")
    if done.returncode != 0:
        raise BlockError(f"{name}: ngspice exited {done.returncode}; see {where}/{' and '.join(logs)}")
    if any(re.search(r"^\s*(Error|ERROR)\b", t, re.MULTILINE) for t in texts):
        raise BlockError(f"{name}: the log reports an error; see {where}/{' and '.join(logs)}")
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
