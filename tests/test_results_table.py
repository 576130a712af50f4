"""tools/results_table.py: the worst figure against each row's limit, from signoff's values.csv."""

import subprocess
import sys
from pathlib import Path

TOOL = Path(__file__).resolve().parent.parent / "tools" / "results_table.py"

CONFIG = '''
[[spec]]
name = "gain"
figure = "amp.gain"
min = 8
unit = "V/V"

[[spec]]
name = "noise"
figure = "noise.noise_mv"
max = 0.3
unit = "mV"

[[spec]]
name = "dnl"
figure = "converter.dnl_low_lsb"
max = 0.5
unit = "LSB"

[[spec]]
name = "code"
figure = "converter.code_error_lsb"
max = 0
unit = "LSB"
'''


def run(tmp_path, rows):
    (tmp_path / "c.toml").write_text(CONFIG)
    for bench, text in (("amp", "* the cells\n"), ("noise", "* cdac_array, extracted by Magic\n"),
                        ("converter", "* cdac_array, extracted by Magic\n")):
        d = tmp_path / "run" / "spec" / bench / "tt"
        d.mkdir(parents=True, exist_ok=True)
        (d / "cells.spice").write_text(text)
    (tmp_path / "run" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + rows)
    return subprocess.run([sys.executable, str(TOOL), str(tmp_path / "c.toml"), str(tmp_path / "run")],
                          capture_output=True, text=True)


def line(out, name):
    return next(l for l in out.splitlines() if l.startswith(f"| {name} |"))


def test_worst_in_both_orders(tmp_path):
    for rows in ("gain,tt,12.5,V/V,schematic\ngain,ff_hot,9.3,V/V,schematic\n",
                 "gain,ff_hot,9.3,V/V,schematic\ngain,tt,12.5,V/V,schematic\n"):
        done = run(tmp_path, rows + "noise,tt temp=85,0.18,mV,schematic\nnoise,ff_hot temp=85,0.21,mV,schematic\n")
        assert done.returncode == 0, done.stderr
        assert line(done.stdout, "gain") == "| gain | >= 8 V/V | 12.5 | 9.3 (ff_hot) | 1.3 | transistors, schematic |"
        assert line(done.stdout, "noise") == ("| noise | <= 0.3 mV | 0.18 | 0.21 (ff_hot temp=85) | 0.09 | "
                                              "transistors, extracted array |")
        assert line(done.stdout, "dnl") == "| dnl | <= 0.5 LSB | not run | not run | - | model, extracted array |"
        # the same bench's transistor figure
        assert line(done.stdout, "code") == "| code | <= 0 LSB | not run | not run | - | transistors, extracted array |"


def test_a_miss_has_a_negative_margin(tmp_path):
    done = run(tmp_path, "gain,tt,7.5,V/V,schematic\n")
    assert done.returncode == 0, done.stderr
    assert line(done.stdout, "gain").endswith("| 7.5 | 7.5 (tt) | -0.5 | transistors, schematic |")


def test_bad_input_fails(tmp_path):
    done = run(tmp_path, "gain,tt,twelve,V/V,schematic\n")
    assert done.returncode == 2 and "not a number" in done.stderr and not done.stdout
    (tmp_path / "run" / "spec" / "values.csv").unlink()
    done = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "c.toml"), str(tmp_path / "run")],
                          capture_output=True, text=True)
    assert done.returncode == 2 and "values.csv" in done.stderr
