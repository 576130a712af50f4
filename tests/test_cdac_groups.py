"""The LVS schematic of the array, ip/cdac_array.spice (T1).

Each group is m = n parallel 2.5 x 2.5 um cap_cmim units (C8..C0 = 256..1,
CD = 1) and vss is the cell's last port. The unit's mismatch sigma, from the
kit's cap_cmim formulas (agauss(1, sigma) scaled by 1/sqrt(w*l in um^2)), is
held to the 0.41 % budget and Ctot to about 5 pF.
"""
import math
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "ip" / "cdac_array.spice"
UNIT_W = UNIT_L = 2.5e-6
GROUPS = {"XC8": 256, "XC7": 128, "XC6": 64, "XC5": 32, "XC4": 16,
          "XC3": 8, "XC2": 4, "XC1": 2, "XC0": 1, "XCD": 1}


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set: the kit's cap_cmim formulas can't be read")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    for name in ("cornerCAP.lib", "capacitors_mod.lib", "capacitors_mod_mismatch.lib"):
        if not (folder / name).is_file():
            pytest.fail(f"kit model file missing: {folder / name}")
    return folder


def read_kit(folder):
    corner = (folder / "cornerCAP.lib").read_text()
    typ = re.search(r"\.LIB cap_typ\s*\n(.*?)\.ENDL", corner, re.S)
    area = re.search(r"cap_carea\s*=\s*([0-9.Ee+-]+)", typ[1]) if typ else None
    model = re.search(r"\.model cmim_core C \(.*?CJSW=([0-9.Ee+-]+)", (folder / "capacitors_mod.lib").read_text())
    mm = (folder / "capacitors_mod_mismatch.lib").read_text()
    sigma = re.search(r"cap_carea_mm='agauss\(1,\s*([0-9.Ee+-]+)", mm)
    scale = re.search(r"scale='\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'", mm)
    if not (area and model and sigma and scale):
        pytest.fail("the kit's cap_cmim formulas are not where this test reads them")
    return float(area[1]), float(model[1]), float(sigma[1])


def si(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)(u?)", text)
    if not match:
        raise ValueError(f"unreadable size {text!r}")
    return float(match[1]) * (1e-6 if match[2] else 1.0)


def read_groups(path=NETLIST):
    if not path.is_file():
        pytest.fail(f"missing netlist {path}")
    found, ports = {}, None
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            ports = line.split()[2:]
            continue
        if not line.upper().startswith("XC"):
            continue
        words = line.split("$")[0].split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if len(words) < 4 or words[3] != "cap_cmim" or set(params) != {"w", "l", "m"}:
            pytest.fail(f"unparsed group line: {line!r}")
        if not params["m"].isdigit():
            pytest.fail(f"unparsed multiplier: {line!r}")
        found[words[0].upper()] = (si(params["w"]), si(params["l"]), int(params["m"]))
    if set(found) != set(GROUPS):
        pytest.fail(f"groups found {sorted(found)}, expected {sorted(GROUPS)}")
    return ports, found


def nominal(area, cjsw, w, l):
    return area * w * l / 1e-12 + cjsw * 2 * (w + l) / 1e-6


def check(ports, groups, area, cjsw):
    assert ports == ["top", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bd", "vss"], ports
    unit_c = nominal(area, cjsw, UNIT_W, UNIT_L)
    total = 0.0
    for name, (w, l, m) in groups.items():
        assert math.isclose(w, UNIT_W) and math.isclose(l, UNIT_L), f"{name}: not the 2.5 x 2.5 um unit"
        assert m == GROUPS[name], f"{name}: {m} units, expected {GROUPS[name]}"
        total += m * unit_c
    assert 4.5e-12 < total < 5.5e-12, f"Ctot {total} is not about 5 pF"


def test_groups_are_units():
    area, cjsw, sigma = read_kit(kit_models())
    assert sigma / math.sqrt(UNIT_W * UNIT_L * 1e12) <= 0.0041, "unit sigma above the 0.41 % budget"
    check(*read_groups(), area, cjsw)


def test_a_unit_in_the_wrong_group_is_caught(tmp_path):
    """The check itself: C8 with 255 units and C7 with 129 must fail."""
    area, cjsw, _ = read_kit(kit_models())
    bad = tmp_path / "cdac_array.spice"
    text = NETLIST.read_text().replace("m=256", "m=255").replace("m=128", "m=129")
    bad.write_text(text)
    with pytest.raises(AssertionError):
        check(*read_groups(bad), area, cjsw)


def test_missing_vss_port_is_caught(tmp_path):
    area, cjsw, _ = read_kit(kit_models())
    bad = tmp_path / "cdac_array.spice"
    bad.write_text(NETLIST.read_text().replace(" bd vss\n", " bd\n"))
    with pytest.raises(AssertionError):
        check(*read_groups(bad), area, cjsw)


def test_garbled_netlist_fails(tmp_path):
    bad = tmp_path / "cdac_array.spice"
    bad.write_text(NETLIST.read_text().replace("XC3 top b3 cap_cmim w=", "XC3 top b3 cap_cmim width="))
    with pytest.raises(pytest.fail.Exception):
        read_groups(bad)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception):
        read_groups(tmp_path / "none.spice")
