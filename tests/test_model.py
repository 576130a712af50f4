"""Known answers for the error-and-noise model: model/extracted.py, model/sar.py and
the harmonic and SNDR measurements of model/bench.py."""

import math

import numpy as np
import pytest

from model import sar
from model.bench import harmonics_from_record, sndr_db
from model.extracted import GROUPS, NOMINAL_UNITS, NetlistError, read_array

WIRING = ["Cw0 b8 top 128f", "Cw1 b7 top 6.4e-14", "Cw2 top vss 100f",
          "Cw3 top untied_substrate 2.5e-14", "Cw4 b8 b7 30f", "Cw5 b0 vss 3f",
          "Rsubstrate untied_substrate 0 1m"]


def netlist(tmp_path, units=NOMINAL_UNITS, wiring=WIRING, extra=(), ports="top b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vss"):
    lines = ["* extracted", f".subckt cdac_array {ports}"]
    n = 0
    for group, count in zip(GROUPS, units):
        for _ in range(count):
            lines.append(f"X{n} top {group} cap_cmim l=2.5u w=2.5u")
            n += 1
    lines += [f"X{n + i} vss vss cap_cmim l=2.5u w=2.5u" for i in range(4)]
    lines += list(wiring) + list(extra) + [".ends"]
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_extracted_units_and_wiring(tmp_path):
    array = read_array(netlist(tmp_path))
    assert [array.units(g) for g in GROUPS] == list(NOMINAL_UNITS)
    assert array.dummies == 4
    assert array.wire_to_top["b8"] == pytest.approx(128e-15)
    assert array.wire_to_top["b7"] == pytest.approx(64e-15)
    assert array.wire_to_top["b0"] == 0
    assert array.cp_wire == pytest.approx(125e-15)      # top to vss and to the substrate
    assert all(a == pytest.approx(6.25) for a in array.unit_areas["b3"])


@pytest.mark.parametrize("case, message", [
    ({"units": (256, 128, 64, 32, 16, 8, 4, 2, 2, 1)}, "group b0 has 2 units"),
    ({"extra": ["X900 top b3 cap_cmim l=2.5u w=2.5u m=2"]}, "m > 1"),
    ({"extra": ["L1 top vss 1n"]}, "does not know"),
    ({"extra": ["X901 top nowhere cap_cmim l=2.5u w=2.5u"]}, "between top and nowhere"),
    ({"ports": "top b8 b7 b6 b5 b4 b3 b2 b1 b0 bd"}, "expected"),
    ({"wiring": ["Cw0 b8 top 12x3"]}, "not a number"),
])
def test_extracted_refuses(tmp_path, case, message):
    with pytest.raises(NetlistError, match=message):
        read_array(netlist(tmp_path, **case))


def test_extracted_missing_and_truncated(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        read_array(tmp_path / "none.spice")
    path = netlist(tmp_path)
    path.write_text(path.read_text().replace(".ends\n", ""))
    with pytest.raises(NetlistError, match="no .ends"):
        read_array(path)
    path.write_text("* nothing\n")
    with pytest.raises(NetlistError, match="no subcircuit"):
        read_array(path)


def ideal(cp=0.0, vth=0.0):
    side = sar.Side(np.array(NOMINAL_UNITS, dtype=float) * 1e-14, cp)
    other = sar.Side(side.groups.copy(), cp)
    return sar.Converter(side, other, sar.Levels(0.5, 0.0, 0.25, 0.6), vth=vth)


@pytest.mark.parametrize("range_name", ["low", "full"])
def test_ideal_converter_reads_every_code_centre(range_name):
    codes = np.arange(1024)
    assert (ideal().convert(sar.centre_input(codes, range_name), range_name) == codes).all()
    # Cp scales the input and the steps alike: no code moves
    assert (ideal(cp=5e-13).convert(sar.centre_input(codes, range_name), range_name) == codes).all()


def test_gain_and_threshold():
    conv = ideal(cp=5.12e-12 / 9)          # a = Ctot / (Ctot + Cp) = 0.9
    assert conv.gain("low") == pytest.approx(0.9)
    assert conv.gain("full") == pytest.approx(0.45)
    # a comparator offset is an input offset: every code centre reads 2 lower for
    # +2.3 LSB, 2 higher for -2.3 LSB
    centres = np.arange(100, 900)
    for vos, shift in ((2.3, -2), (-2.3, 2)):
        conv.vth = conv.threshold_for_input_offset(vos * sar.lsb("low"), "low")
        assert (conv.convert(sar.centre_input(centres, "low"), "low") == centres + shift).all()


def test_a_wide_msb_moves_the_mid_transition():
    # C8 one unit too large on both sides: the differential first step is 2 LSB too
    # large, so codes 511 and 512 on either side of it each widen by one LSB
    conv = ideal()
    for side in (conv.p, conv.n):
        side.groups[0] += 1e-14
    x = np.linspace(-0.5, 0.5, 1_000_001)
    counts = np.bincount(conv.convert(x, "low"), minlength=1024)
    width = counts / counts[100:400].mean()
    assert width[511] == pytest.approx(2.0, abs=0.02)
    assert width[512] == pytest.approx(2.0, abs=0.02)
    assert width[510] == pytest.approx(1.0, abs=0.02)
    assert width[513] == pytest.approx(1.0, abs=0.02)


def test_noise_moves_codes_only_with_a_generator():
    conv = ideal()
    conv.noise_cmp = 0.3e-3
    x = sar.centre_input(np.full(10_000, 700), "low")
    assert (conv.convert(x, "low") == 700).all()
    noisy = conv.convert(x, "low", np.random.default_rng(1))
    assert 0 < (noisy != 700).mean() < 0.2


def test_sndr_of_an_ideal_10_bit_quantizer():
    n, cycles = 4096, 1801
    phase = 2 * math.pi * cycles * np.arange(n) / n + 0.3
    codes = ideal().convert(ideal().sampled_sine(10 ** (-1 / 20) * 0.5, phase, "low"), "low")
    # 6.02 N + 1.76 - 1 dB
    assert sndr_db(codes, cycles) == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.3)


# 11 in 64: coherent; 30 in 64: the thd deck's record of two coherent halves, which the
# converter bench reads; 15 in 32: one half, model_held's record
@pytest.mark.parametrize("n, cycles", [(64, 11), (64, 30), (32, 15)])
def test_harmonics_read_back_from_a_held_record(tmp_path, n, cycles):
    k = np.arange(n)
    theta = 2 * math.pi * cycles * k / n + 0.7
    vin = np.cos(theta) + 1e-3 * np.cos(2 * theta + 0.4) + 3e-4 * np.cos(3 * theta - 1.1)
    held = -0.47 * vin                      # the top plates hold -a k VIND
    path = tmp_path / "thd_low.txt"
    path.write_text(f"* nakvel thd record: figure thd_low_dbc samples {n} cycles {cycles}\n"
                    + "".join(f" {i} {v:.12e}\n" for i, v in enumerate(held)))
    h, gain = harmonics_from_record(str(path))
    assert gain == pytest.approx(0.47, rel=1e-6)
    assert abs(h[2]) == pytest.approx(1e-3, rel=1e-3)
    assert np.angle(h[2]) == pytest.approx(0.4, abs=1e-3)
    assert abs(h[3]) == pytest.approx(3e-4, rel=1e-3)
    assert np.angle(h[3]) == pytest.approx(-1.1, abs=1e-3)
    assert abs(h[5]) < 1e-9
    # the model's sampled sine carries them back: its own record reads the same
    conv = ideal()
    conv.harmonics["low"] = h
    x = conv.sampled_sine(1.0, theta, "low")
    assert np.allclose(x, vin, atol=1e-9)
