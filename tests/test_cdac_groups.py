"""Each capacitor group of ip/cdac_array.spice against n separate units (R7).

Until the array is drawn, a group of n units is one cap_cmim. This test reads
the kit's cap_cmim formulas from its model files (nominal: cap_carea*w*l +
CJSW*2*(w+l); mismatch: agauss(1, sigma) scaled by 1/sqrt(w*l in um^2)) and
holds each group's nominal C to n units' within 0.01 % and its mismatch sigma
to that of n independent units (sigma_u/sqrt(n)) within 5 %.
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
    found = {}
    for line in path.read_text().splitlines():
        if not line.upper().startswith("XC"):
            continue
        words = line.split("$")[0].split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if words[3] != "cap_cmim" or set(params) != {"w", "l"}:
            pytest.fail(f"unparsed group line: {line!r}")
        found[words[0].upper()] = (si(params["w"]), si(params["l"]))
    if set(found) != set(GROUPS):
        pytest.fail(f"groups found {sorted(found)}, expected {sorted(GROUPS)}")
    return found


def nominal(area, cjsw, w, l):
    return area * w * l / 1e-12 + cjsw * 2 * (w + l) / 1e-6


def test_groups_equal_n_units():
    area, cjsw, sigma = read_kit(kit_models())
    unit_c = nominal(area, cjsw, UNIT_W, UNIT_L)
    unit_sigma = sigma / math.sqrt(UNIT_W * UNIT_L * 1e12)
    assert unit_sigma <= 0.0041, "unit sigma above the 0.41 % budget"
    total = 0.0
    for name, (w, l) in read_groups().items():
        n = GROUPS[name]
        c = nominal(area, cjsw, w, l)
        assert abs(c / (n * unit_c) - 1) <= 1e-4, f"{name}: C {c} vs {n} units {n * unit_c}"
        s = sigma / math.sqrt(w * l * 1e12)
        assert abs(s / (unit_sigma / math.sqrt(n)) - 1) <= 0.05, f"{name}: sigma {s} vs {unit_sigma / math.sqrt(n)}"
        assert w >= 1.14e-6 and l >= 1.14e-6, f"{name}: below the MIM minimum width"
        total += c
    assert 4.5e-12 < total < 5.5e-12, f"Ctot {total} is not about 5 pF"


def test_a_wrong_group_is_caught(tmp_path):
    """The check itself: a C8 drawn as one square of 256 units' area has the right
    sigma but the wrong perimeter, and must miss the 0.01 % bound."""
    area, cjsw, _ = read_kit(kit_models())
    side = math.sqrt(256 * UNIT_W * UNIT_L)
    assert abs(nominal(area, cjsw, side, side) / (256 * nominal(area, cjsw, UNIT_W, UNIT_L)) - 1) > 1e-4


def test_garbled_netlist_fails(tmp_path):
    bad = tmp_path / "cdac_array.spice"
    bad.write_text(NETLIST.read_text().replace("XC3 top b3 cap_cmim w=", "XC3 top b3 cap_cmim width="))
    with pytest.raises(pytest.fail.Exception):
        read_groups(bad)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception):
        read_groups(tmp_path / "none.spice")
