"""Known-answer tests of benches/thd_fft.py (THD of the held-signal record)."""

import importlib.util
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "thd_fft.py"
_spec = importlib.util.spec_from_file_location("thd_fft", SCRIPT)
thd_fft = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(thd_fft)

N, M = 64, 30  # the bench's record: 64 samples, 30 cycles (two coherent halves of 15 in 32)


def tone(harmonics=(), n=N, m=M, amplitude=0.4, phase=0.3, offset=0.05):
    """A coherent tone with harmonics given as (order, level in dBc, phase)."""
    t = np.arange(n)
    x = offset + amplitude * np.sin(2 * np.pi * m * t / n + phase)
    for order, dbc, ph in harmonics:
        x += amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * order * m * t / n + ph)
    return x


def write_record(path, values, figure="thd_full_dbc", cycles=M, announced=None):
    n = len(values) if announced is None else announced
    lines = [f"* nakvel thd record: figure {figure} samples {n} cycles {cycles}"]
    lines += [f" {k:.8e}  {v:.15e} " for k, v in enumerate(values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, check=False)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.strip().splitlines())}


def figure_of(result):
    """(name, value) of the record's own THD, the first figure printed."""
    found = figures(result)
    name = next(iter(found))
    return name, found[name]


def test_pure_sine_reads_below_minus_120(tmp_path):
    name, value = figure_of(run(write_record(tmp_path / "r.txt", tone())))
    assert name == "thd_full_dbc"
    assert value < -120


def test_hd3_at_minus_60(tmp_path):
    rec = write_record(tmp_path / "r.txt", tone([(3, -60, 1.1)]))
    assert figure_of(run(rec))[1] == pytest.approx(-60, abs=0.5)


def test_hd2_and_hd3_power_sum(tmp_path):
    rec = write_record(tmp_path / "r.txt", tone([(2, -50, 0.2), (3, -60, 2.0)]))
    expected = 10 * math.log10(10 ** -5 + 10 ** -6)  # -49.59 dBc
    assert figure_of(run(rec))[1] == pytest.approx(expected, abs=0.05)


def test_aliased_harmonic_is_folded(tmp_path):
    # HD2 of 30 cycles in 64 samples lands in bin 60, folded to 4; HD9 in 270 mod 64 = 14
    assert thd_fft.harmonic_bin(2, M, N) == 4
    assert thd_fft.harmonic_bin(9, M, N) == 14
    for order in (2, 9):
        rec = write_record(tmp_path / f"r{order}.txt", tone([(order, -66, 0.7)]))
        assert figure_of(run(rec))[1] == pytest.approx(-66, abs=0.05)


def test_steady_record_reads_the_same_in_both_halves(tmp_path):
    rec = write_record(tmp_path / "r.txt", tone([(2, -80, 0.4), (3, -75, 1.0)]))
    found = figures(run(rec))
    expected = 10 * math.log10(10 ** -8 + 10 ** -7.5)
    for name in ("thd_full_dbc", "thd_full_half1_dbc", "thd_full_half2_dbc"):
        assert found[name] == pytest.approx(expected, abs=0.02)
    assert found["thd_halves_db"] == pytest.approx(0, abs=0.02)


def test_a_record_whose_second_half_differs_reads_the_difference(tmp_path):
    # HD3 at -60 dBc in the first 32 samples, -70 dBc in the last 32: each half
    # is a coherent record of 15 cycles, so each reads its own level exactly
    x = np.concatenate([tone([(3, -60, 1.1)])[:N // 2], tone([(3, -70, 1.1)])[N // 2:]])
    found = figures(run(write_record(tmp_path / "r.txt", x)))
    assert found["thd_full_half1_dbc"] == pytest.approx(-60, abs=0.01)
    assert found["thd_full_half2_dbc"] == pytest.approx(-70, abs=0.01)
    assert found["thd_halves_db"] == pytest.approx(10, abs=0.02)


def test_halves_figure_is_the_largest_of_the_ranges(tmp_path):
    steady = write_record(tmp_path / "f.txt", tone([(3, -70, 0.0)]))
    x = np.concatenate([tone([(2, -80, 0.3)])[:N // 2], tone([(2, -84, 0.3)])[N // 2:]])
    settling = write_record(tmp_path / "l.txt", x, figure="thd_low_dbc")
    found = figures(run(steady, settling))
    assert found["thd_low_half1_dbc"] == pytest.approx(-80, abs=0.01)
    assert found["thd_low_half2_dbc"] == pytest.approx(-84, abs=0.01)
    assert found["thd_halves_db"] == pytest.approx(4, abs=0.02)


def test_a_record_whose_halves_are_not_coherent_fails(tmp_path):
    # 11 cycles in 64 samples is coherent as a whole (the model may read it), but
    # its halves hold 5.5 cycles each: the bench's figures can't be made
    assert thd_fft.read_record(write_record(tmp_path / "r.txt", tone(m=11), cycles=11))[1] == 11
    result = run(tmp_path / "r.txt")
    assert result.returncode != 0 and "halves" in result.stderr
    assert "thd_halves_db" not in result.stdout


def test_the_model_half_record_reads(tmp_path):
    # one coherent half, 15 cycles in 32 samples: the model's held tone
    rec = write_record(tmp_path / "r.txt", tone([(3, -60, 0.5)], n=32, m=15), cycles=15)
    figure, cycles, values = thd_fft.read_record(rec)
    assert cycles == 15 and len(values) == 32
    assert thd_fft.thd_dbc(values, cycles) == pytest.approx(-60, abs=0.01)


def test_colliding_harmonics_fail(tmp_path):
    # 3 cycles in 16 samples: HD7 and HD9 both land in bin 5 (21 mod 16, and 27 mod 16 folded)
    rec = write_record(tmp_path / "r.txt", tone(n=16, m=3), cycles=3)
    result = run(rec)
    assert result.returncode != 0 and "bin of its own" in result.stderr


def test_amplitude_scale_and_sign_do_not_matter(tmp_path):
    a = figure_of(run(write_record(tmp_path / "a.txt", tone([(3, -70, 0.0)]))))[1]
    b = figure_of(run(write_record(tmp_path / "b.txt", -2.0 * tone([(3, -70, 0.0)]))))[1]
    assert a == pytest.approx(-70, abs=0.05) and b == pytest.approx(a, abs=1e-6)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    rec = write_record(tmp_path / "r.txt", tone())
    text = rec.read_text().splitlines()
    text[10] = " 9.00000000e+00  0.12x4e-01"
    rec.write_text("\n".join(text) + "\n")
    result = run(rec)
    assert result.returncode != 0 and result.stdout == ""
    assert "garbled" in result.stderr


def test_empty_file_fails(tmp_path):
    rec = tmp_path / "r.txt"
    rec.write_text("")
    result = run(rec)
    assert result.returncode != 0 and "empty" in result.stderr


def test_truncated_record_fails(tmp_path):
    rec = write_record(tmp_path / "r.txt", tone()[:50], announced=N)
    result = run(rec)
    assert result.returncode != 0 and result.stdout == ""
    assert "announced 64 samples, found 50" in result.stderr


def test_record_longer_than_announced_fails(tmp_path):
    rec = write_record(tmp_path / "r.txt", tone(n=128, m=60), announced=N)
    assert run(rec).returncode != 0


def test_missing_header_fails(tmp_path):
    rec = tmp_path / "r.txt"
    rec.write_text("".join(f" {k}  {v}\n" for k, v in enumerate(tone())))
    assert run(rec).returncode != 0


def test_incoherent_announcement_fails(tmp_path):
    rec = write_record(tmp_path / "r.txt", tone(), cycles=16)
    result = run(rec)
    assert result.returncode != 0 and "coherent" in result.stderr


def test_default_folder_needs_the_full_record(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True,
                            text=True, env=env, check=False)
    assert result.returncode != 0 and "thd_full.txt" in result.stderr
    write_record(tmp_path / "thd_full.txt", tone([(3, -60, 0.0)]))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True,
                            text=True, env=env, check=False)
    assert figure_of(result)[1] == pytest.approx(-60, abs=0.5)


def test_one_bad_record_fails_the_run_but_reports_the_good_one(tmp_path):
    good = write_record(tmp_path / "g.txt", tone([(3, -60, 0.0)]))
    result = run(good, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert result.stdout.startswith("thd_full_dbc = ")
