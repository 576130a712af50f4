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

N, M = 64, 11  # the bench's record: 64 samples, 11 cycles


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


def figure_of(result):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    return name, float(value)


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
    # HD9 of 11 cycles in 64 samples lands in bin 99 mod 64 = 35, folded to 29
    assert thd_fft.harmonic_bin(9, M, N) == 29
    rec = write_record(tmp_path / "r.txt", tone([(9, -66, 0.7)]))
    assert figure_of(run(rec))[1] == pytest.approx(-66, abs=0.05)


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
    rec = write_record(tmp_path / "r.txt", tone(n=128, m=22), announced=N)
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
