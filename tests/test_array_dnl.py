"""Known-answer tests of benches/array_dnl.py (the array's DNL from its group steps)."""

import importlib.util
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "array_dnl.py"
_spec = importlib.util.spec_from_file_location("array_dnl", SCRIPT)
array_dnl = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_dnl)

GROUPS = ["C8", "C7", "C6", "C5", "C4", "C3", "C2", "C1", "C0", "CD"]
IDEAL = {"C8": 256, "C7": 128, "C6": 64, "C5": 32, "C4": 16, "C3": 8, "C2": 4, "C1": 2, "C0": 1, "CD": 1}
UNIT = 10e-15
CREF = 1e-12
CP = 100e-15


def steps(units, cp=CP, cref=CREF):
    """The top-plate steps (1 V each) that the deck would record for these group sizes."""
    node = sum(units[g] * UNIT for g in GROUPS) + cp + cref
    return {**{g: units[g] * UNIT / node for g in GROUPS}, "ref": cref / node}


def write_record(path, units, order=GROUPS + ["ref"], cp=CP, header=None, rows=None):
    values = steps(units, cp)
    lines = [header or f"* nakvel array record: steps {' '.join(order)} vstep 1 cref {CREF}"]
    lines += rows if rows is not None else [f" {k:.10e}  {values[name]:.10e} " for k, name in enumerate(order)]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_netlist(path, units=IDEAL, dummies=100, extra=()):
    lines = ["* cdac_array, extracted", ".subckt cdac_array top b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vss"]
    k = 0
    for g in GROUPS:
        for _ in range(units[g]):
            lines.append(f"X{k} top b{g[1:].lower()} cap_cmim l=2.5u w=2.5u")
            k += 1
    lines += [f"X{k + n} vss vss cap_cmim l=2.5u w=2.5u" for n in range(dummies)]
    lines += list(extra) + ["Cw0 top vss 1e-13", ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, check=False, env={"PATH": "/usr/bin:/bin"})


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        if re.match(r"^\w+ = ", line):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def moved(units, src, dst, n=1):
    out = dict(units)
    out[src] -= n
    out[dst] += n
    return out


def weights(units):
    return [units[g] for g in reversed(GROUPS[:-1])]


# --- the transfer itself -----------------------------------------------------------
def test_ideal_thresholds_are_code_minus_511():
    t = array_dnl.thresholds(weights(IDEAL))
    assert np.allclose(t, np.arange(1023) - 511)


def test_ideal_weights_read_zero_dnl():
    assert np.max(np.abs(array_dnl.dnl(weights(IDEAL)))) < 1e-12


def test_a_c8_unit_in_c7_reads_minus_two_at_midscale():
    values = array_dnl.dnl(weights(moved(IDEAL, "C8", "C7")))
    # T(510) = -C8 + (C7 + ... + C0) = 1, T(511) = 0, T(512) = -1: codes 511 and
    # 512 are each -1 unit wide; LSB = (255 + 256)*2/1022 = 1 unit
    assert values[510] == pytest.approx(-2.0, abs=1e-12)
    assert values[511] == pytest.approx(-2.0, abs=1e-12)
    assert array_dnl.worst(values) == (510, pytest.approx(-2.0, abs=1e-12))
    # C7 = 129 units: codes 255, 256, 767 and 768 are each 2 units wide
    assert np.allclose(values[[254, 255, 766, 767]], 1.0, atol=1e-12)
    assert np.max(np.abs(np.delete(values, [254, 255, 510, 511, 766, 767]))) < 1e-12


def test_a_c7_unit_in_c8_reads_plus_two_at_midscale():
    values = array_dnl.dnl(weights(moved(IDEAL, "C7", "C8")))
    assert values[511] == pytest.approx(2.0, abs=0.01)


def test_a_heavy_msb_reads_its_closed_form():
    # C8 = 258 units: T(1022) = -T(0) = 258 + 255, LSB = 1026/1022 units, and
    # codes 511 and 512 are each C8 - (C7 + ... + C0) = 3 units wide
    values = array_dnl.dnl(weights(dict(IDEAL, C8=258)))
    expected = 3 * 1022 / 1026 - 1
    assert values[510] == pytest.approx(expected, abs=1e-12)
    assert values[511] == pytest.approx(expected, abs=1e-12)
    assert array_dnl.worst(values) == (510, pytest.approx(expected, abs=1e-12))


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert array_dnl.worst(np.array([0.1, -0.3, 0.2])) == (1, -0.3)
    assert array_dnl.worst(np.array([0.2, 0.1, -0.3])) == (2, -0.3)
    assert array_dnl.worst(np.array([-0.3, 0.4])) == (1, 0.4)
    assert array_dnl.worst(np.array([0.4, -0.3])) == (0, 0.4)


# --- the command on records and netlists ---------------------------------------------
def test_ideal_record_prints_zero_dnl_and_cp(tmp_path):
    found = figures(run(write_record(tmp_path / "r.txt", IDEAL), write_netlist(tmp_path / "n.spice")))
    assert found["dnl_lsb"] < 1e-6
    assert found["ctot_pf"] == pytest.approx(5.12, rel=1e-6)
    assert found["cp_ff"] == pytest.approx(100.0, rel=1e-4)
    assert found["cp_ratio"] == pytest.approx(100 / 5120, rel=1e-4)
    assert found["units_c8"] == 256 and found["units_cd"] == 1 and found["dummies"] == 100
    assert found["unit_count_errors"] == 0


def test_moved_unit_record_prints_two(tmp_path):
    found = figures(run(write_record(tmp_path / "r.txt", moved(IDEAL, "C8", "C7")),
                        write_netlist(tmp_path / "n.spice")))
    assert found["dnl_lsb"] == pytest.approx(2.0, abs=0.01)


def test_steps_in_another_order_read_the_same(tmp_path):
    order = ["ref"] + GROUPS[::-1]
    found = figures(run(write_record(tmp_path / "r.txt", moved(IDEAL, "C8", "C7"), order=order),
                        write_netlist(tmp_path / "n.spice")))
    assert found["dnl_lsb"] == pytest.approx(2.0, abs=0.01)


def test_netlist_counts_catch_a_moved_unit(tmp_path):
    found = figures(run(write_record(tmp_path / "r.txt", IDEAL),
                        write_netlist(tmp_path / "n.spice", units=moved(IDEAL, "C8", "C7"), dummies=99)))
    assert found["units_c8"] == 255 and found["units_c7"] == 129 and found["dummies"] == 99
    assert found["unit_count_errors"] == 2


def test_netlist_counts_catch_a_shared_draw_and_a_stray(tmp_path):
    extra = ["X900 top b8 cap_cmim l=2.5u w=2.5u m=2", "X901 top vss cap_cmim l=2.5u w=2.5u"]
    found = figures(run(write_record(tmp_path / "r.txt", IDEAL), write_netlist(tmp_path / "n.spice", extra=extra)))
    assert found["unit_count_errors"] == 2


@pytest.mark.parametrize("case", ["missing_group", "garbled", "truncated", "empty", "missing", "flat_ref", "no_netlist"])
def test_bad_input_fails_clearly(tmp_path, case):
    record, netlist = tmp_path / "r.txt", write_netlist(tmp_path / "n.spice")
    if case == "missing_group":
        write_record(record, IDEAL, order=[g for g in GROUPS if g != "C3"] + ["ref"])
    elif case == "garbled":
        write_record(record, IDEAL)
        record.write_text(record.read_text().replace("e-01", "e-0x", 1))
    elif case == "truncated":
        write_record(record, IDEAL)
        record.write_text("\n".join(record.read_text().splitlines()[:-3]) + "\n")
    elif case == "empty":
        record.write_text("")
    elif case == "flat_ref":
        write_record(record, IDEAL, rows=[f" {k:.10e}  {0.1 if k < 10 else 0.0:.10e} " for k in range(11)])
    elif case == "no_netlist":
        write_record(record, IDEAL)
        netlist = tmp_path / "none.spice"
    result = run(record, netlist)
    assert result.returncode != 0
    assert result.stderr.startswith("array_dnl: "), result.stderr
    expected = {"missing_group": "expected each", "garbled": "not a number", "truncated": "steps, the header",
                "empty": "empty", "missing": "missing", "flat_ref": "did not move", "no_netlist": "missing netlist"}
    assert expected[case] in result.stderr


def test_a_garbled_header_fails(tmp_path):
    record = write_record(tmp_path / "r.txt", IDEAL, header="* some other record")
    result = run(record, write_netlist(tmp_path / "n.spice"))
    assert result.returncode != 0 and "not an array record header" in result.stderr


def test_a_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    result = run(write_record(tmp_path / "r.txt", IDEAL), netlist)
    assert result.returncode != 0 and "no .subckt cdac_array" in result.stderr


# --- the coupling into the buses that the full range holds at VMID ------------------
def test_coupling_reads_the_largest_into_a_held_bus(tmp_path):
    rec = write_record(tmp_path / "r.txt", IDEAL)
    net = write_netlist(tmp_path / "n.spice", extra=[
        "Cw1 b7 b8 60e-15", "Cw2 b8 b7 20e-15",      # two pieces of one pair add up
        "Cw3 b6 b8 50e-15", "Cw4 b8 vss 2e-12",      # vss and the top plate are not held buses
        "Cw5 b8 top 1e-13", "Cw6 bd top 7e-15", "Cw7 top b6 3e-15"])
    found = figures(run(rec, net))
    assert found["couple_c8_vmid_ff"] == pytest.approx(80.0)
    assert found["couple_top_vmid_ff"] == pytest.approx(7.0)


def test_coupling_reads_zero_when_no_capacitor_reaches_a_held_bus(tmp_path):
    found = figures(run(write_record(tmp_path / "r.txt", IDEAL), write_netlist(tmp_path / "n.spice")))
    assert found["couple_c8_vmid_ff"] == 0 and found["couple_top_vmid_ff"] == 0


def test_a_garbled_capacitor_line_fails(tmp_path):
    net = write_netlist(tmp_path / "n.spice", extra=["Cw1 b7 b8 6x0e-15"])
    result = run(write_record(tmp_path / "r.txt", IDEAL), net)
    assert result.returncode != 0 and "couple_c8_vmid_ff" not in result.stdout
