"""Known-answer tests of model/code_density.py (the code-density test) and its command line."""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import code_density as cd  # noqa: E402
from model.code_density import RecordError  # noqa: E402

BITS, M = 10, 1024
N = 1_200_000
A = 1.05 * 512           # 5 % over-range: needs 1.12 M samples at 0.1 LSB, 99 %
RATIO = (3 - math.sqrt(5)) / 2   # f/fs, the golden section: incommensurate with fs
BETA = 0.1
IDEAL = np.arange(1, M) - M / 2   # T_1 .. T_1023, mid-scale T_512 at 0


def record(transitions=IDEAL, n=N, amplitude=A, offset=0.0, seed=None):
    """Codes of a quantizer with these transitions driven by offset + A sin.

    The phase steps by 2 pi f/fs a sample; with a seed it is uniformly random
    instead (the binomial counts the record length is derived for).
    """
    if seed is None:
        phase = 2 * np.pi * np.mod(np.arange(n) * RATIO, 1.0) + 0.3
    else:
        phase = np.random.default_rng(seed).uniform(0, 2 * np.pi, n)
    x = offset + amplitude * np.sin(phase)
    return np.searchsorted(transitions, x, side="right")


def moved(changes):
    """Ideal transitions with T_k moved by d LSB for each (k, d)."""
    t = IDEAL.copy()
    for k, d in changes:
        t[k - 1] += d
    return t


def inner_others(result, planted):
    """Inner DNL of every code not planted."""
    keep = np.ones(M, bool)
    keep[[0, M - 1, *planted]] = False
    return result.dnl_lsb[keep]


# --- the record count, section 2.3

def test_paper_sample_counts():
    # The paper's figures for 0.1 LSB at 99 %: 268,000 for 8 bits (3 figures;
    # Z = 2.58 from its table gives 267,670), 4.2 million for 12 bits (4.27 M,
    # cut to 2 figures); 10 bits before the over-range factor is about 1.07 M.
    assert cd.required_samples(8, 0.1, 0.99) == pytest.approx(268_000, rel=0.01)
    assert cd.required_samples(12, 0.1, 0.99) == pytest.approx(4.2e6, rel=0.02)
    assert cd.required_samples(10, 0.1, 0.99) == pytest.approx(1.0672e6, rel=1e-4)
    # Z = 2.5758 for 99 %, exactly by the formula:
    assert cd.required_samples(10, 0.1, 0.99, 0.05) == math.ceil(
        1.05 * 2.5758293035489 ** 2 * math.pi * 512 / 0.01)


def test_sample_count_scaling():
    base = cd.required_samples(10, 0.1, 0.99)
    assert cd.required_samples(10, 0.05, 0.99) == pytest.approx(4 * base, rel=1e-5)
    assert cd.required_samples(11, 0.1, 0.99) == pytest.approx(2 * base, rel=1e-5)
    assert cd.required_samples(10, 0.1, 0.99, 0.1) == pytest.approx(1.1 * base, rel=1e-5)
    # Section 8: 95 % and 0.25 LSB cut the count by about a factor of 10.
    assert base / cd.required_samples(10, 0.25, 0.95) == pytest.approx(10.8, abs=0.1)


@pytest.mark.parametrize("args", [(1, 0.1, 0.99), (10, 0.0, 0.99), (10, -0.1, 0.99),
                                  (10, 0.1, 1.0), (10, 0.1, 0.0), (10, 0.1, 0.99, -1.0)])
def test_sample_count_bad_input(args):
    with pytest.raises(ValueError):
        cd.required_samples(*args)


# --- the ideal quantizer

def test_ideal_quantizer():
    r = cd.analyse(record())
    # The bound is beta: each code's width is within beta of itself at 99 %
    # for a binomial record of this length; the incommensurate phase is far
    # more even than binomial, so every code reads well inside it.
    dnl = r.dnl_lsb[1:M - 1]
    assert np.isfinite(dnl).all() and np.isnan(r.dnl_lsb[[0, M - 1]]).all()
    assert np.abs(dnl).max() <= BETA
    assert np.abs(r.inl_lsb[1:]).max() <= BETA
    assert r.inl_lsb[1] == 0 and abs(r.inl_lsb[M - 1]) < 1e-9
    assert abs(r.offset_lsb) < 0.02
    assert r.transitions_lsb[M // 2] == pytest.approx(0, abs=1e-9)
    assert r.amplitude_lsb == pytest.approx(A, abs=0.1)
    assert r.overrange == pytest.approx(0.05, abs=2e-4)
    assert r.samples == N
    assert r.samples_needed == pytest.approx(cd.required_samples(10, BETA, 0.99, 0.05), rel=2e-4)
    assert r.missing_codes.size == 0 and r.inl_line == "endpoint"
    assert abs(np.sum(dnl)) < 1e-9      # the average inner width is the LSB


def test_random_phase_dnl_scatter():
    # Binomial counts: the DNL of the codes at the sine's centre scatters by
    # beta / Z * sqrt(N_needed / N) (section 2.3 and appendix), and no code of
    # 1022 exceeds beta * Z(1 - 0.005 / 1022) / Z(0.995) by that scale.
    r = cd.analyse(record(seed=7))
    scale = math.sqrt(r.samples_needed / r.samples)
    sigma = BETA / r.z * scale
    middle = r.dnl_lsb[M // 2 - 100:M // 2 + 100]
    assert np.std(middle) == pytest.approx(sigma, rel=0.15)
    bound = BETA * cd.z_two_sided(1 - 0.01 / (M - 2)) / r.z * scale
    assert np.abs(r.dnl_lsb[1:M - 1]).max() <= bound


# --- planted errors

@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("lo_code, hi_code", [(300, 700), (700, 300)])
def test_widened_codes(lo_code, hi_code, sign):
    # hi_code widened by 0.6 LSB, 0.3 from each neighbour, and lo_code by 0.2
    # from its upper neighbour; with sign -1 the same narrowed. The worst of
    # each sign is then +0.6 and -0.3, or +0.3 and -0.6, at either code.
    t = moved([(hi_code, -0.3 * sign), (hi_code + 1, +0.3 * sign), (lo_code + 1, +0.2 * sign)])
    r = cd.analyse(record(t))
    d = r.dnl_lsb
    tol = BETA / 2
    assert d[hi_code] == pytest.approx(+0.6 * sign, abs=tol)
    assert d[hi_code - 1] == pytest.approx(-0.3 * sign, abs=tol)
    assert d[hi_code + 1] == pytest.approx(-0.3 * sign, abs=tol)
    assert d[lo_code] == pytest.approx(+0.2 * sign, abs=tol)
    assert d[lo_code + 1] == pytest.approx(-0.2 * sign, abs=tol)
    assert d[lo_code - 1] == pytest.approx(0, abs=tol)
    planted = [hi_code - 1, hi_code, hi_code + 1, lo_code, lo_code + 1]
    assert np.abs(inner_others(r, planted)).max() <= BETA
    assert r.dnl_max_lsb == pytest.approx(0.6 if sign > 0 else 0.3, abs=tol)
    assert r.dnl_min_lsb == pytest.approx(-0.3 if sign > 0 else -0.6, abs=tol)
    # INL steps by each code's DNL: 0.2 over lo_code alone.
    assert r.inl_lsb[lo_code + 1] - r.inl_lsb[lo_code] == pytest.approx(0.2 * sign, abs=tol)


def test_widened_code_half_lsb():
    r = cd.analyse(record(moved([(501, +0.5)])))
    assert r.dnl_lsb[500] == pytest.approx(+0.5, abs=BETA / 2)
    assert r.dnl_lsb[501] == pytest.approx(-0.5, abs=BETA / 2)
    assert np.abs(inner_others(r, [500, 501])).max() <= BETA


def test_missing_code():
    # Code 600 gets no width: T_601 = T_600; code 601 is 2 LSB wide.
    r = cd.analyse(record(moved([(601, -1.0)])))
    assert r.counts[600] == 0
    assert r.dnl_lsb[600] == -1.0
    assert r.dnl_lsb[601] == pytest.approx(+1.0, abs=BETA / 2)
    assert r.dnl_min_lsb == -1.0
    assert list(r.missing_codes) == [600]
    assert np.abs(inner_others(r, [600, 601])).max() <= BETA


@pytest.mark.parametrize("vo", [+3.3, -3.3])
def test_offset_from_input(vo):
    r = cd.analyse(record(offset=vo, amplitude=A + 3.3))
    assert r.offset_lsb == pytest.approx(vo, abs=0.1)
    assert r.amplitude_lsb == pytest.approx(A + 3.3, abs=0.1)   # from both end counts
    assert np.abs(r.dnl_lsb[1:M - 1]).max() <= BETA
    assert np.abs(r.inl_lsb[1:]).max() <= BETA


@pytest.mark.parametrize("vo", [+3.3, -3.3])
def test_offset_of_converter(vo):
    # A transfer moved left by vo: a centred input gives codes above mid-scale.
    r = cd.analyse(record(IDEAL - vo, amplitude=A + 3.3))
    assert r.offset_lsb == pytest.approx(vo, abs=0.1)
    assert r.transitions_lsb[M // 2] == pytest.approx(0, abs=1e-9)


U = (np.arange(1, M) - 1) / (M - 2)   # T_1 at 0, T_1023 at 1


@pytest.mark.parametrize("peak", [+1.5, -1.5])
def test_inl_quadratic_bow(peak):
    bow = 4 * peak * U * (1 - U)          # zero at the end points, peak at T_512
    r = cd.analyse(record(IDEAL + bow))
    assert np.abs(r.inl_lsb[1:] - bow).max() <= BETA / 2
    assert max(abs(r.inl_max_lsb), abs(r.inl_min_lsb)) == pytest.approx(abs(peak), abs=BETA / 2)
    assert (r.inl_max_lsb if peak > 0 else r.inl_min_lsb) == pytest.approx(peak, abs=BETA / 2)
    assert abs(r.inl_min_lsb if peak > 0 else r.inl_max_lsb) <= BETA / 2
    assert int(np.argmax(np.abs(r.inl_lsb[1:]))) + 1 == pytest.approx(512, abs=20)
    # The mid-scale transition sits at +peak: a centred input reads low.
    assert r.offset_lsb == pytest.approx(-peak, abs=0.1)


@pytest.mark.parametrize("mirror", [False, True])
def test_inl_cubic_unequal_lobes(mirror):
    # sin(2 pi u) plus a bow: lobes of +1.63 and -0.44 LSB, mirrored in
    # code and sign so that the larger lobe is first positive, then negative.
    shape = 1.0 * np.sin(2 * np.pi * U) + 0.8 * 4 * U * (1 - U)
    error = -shape[::-1] if mirror else shape
    r = cd.analyse(record(IDEAL + error))
    assert np.abs(r.inl_lsb[1:] - error).max() <= BETA / 2
    assert r.inl_max_lsb == pytest.approx(error.max(), abs=BETA / 2)
    assert r.inl_min_lsb == pytest.approx(error.min(), abs=BETA / 2)
    assert abs(error.max() + error.min()) > 0.5     # the lobes are unequal


# --- records that must fail

def test_under_ranged():
    with pytest.raises(RecordError, match="under-ranged"):
        cd.analyse(record(amplitude=0.98 * 512))


def test_under_ranged_one_end():
    with pytest.raises(RecordError, match="under-ranged.*end code 0\\b"):
        cd.analyse(record(amplitude=512.5, offset=2.0))


def test_truncated():
    with pytest.raises(RecordError, match="truncated"):
        cd.analyse(record(n=1_000_000))


def test_bad_codes():
    codes = record()
    with pytest.raises(RecordError, match="outside"):
        cd.analyse(np.append(codes, 1024))
    with pytest.raises(RecordError, match="outside"):
        cd.analyse(np.append(codes, -1))
    with pytest.raises(RecordError, match="integers"):
        cd.analyse(codes.astype(float))
    with pytest.raises(RecordError, match="empty"):
        cd.analyse(np.array([], dtype=int))


# --- the command line

ENV = {"OPENBLAS_NUM_THREADS": "1", "PATH": "/usr/bin:/bin"}


def run(path, *options):
    """The command line in a process of its own."""
    return subprocess.run([sys.executable, "-m", "model.code_density", str(path), *options],
                          capture_output=True, text=True, check=False, cwd=ROOT, env=ENV)


def run_here(capsys, path, *options):
    """The command line's main() in this process: (exit status, stdout, stderr)."""
    try:
        status = cd.main([str(path), *options])
    except SystemExit as stop:
        status = stop.code
    out, err = capsys.readouterr()
    return status, out, err


def write(path, codes):
    path.write_text("\n".join(map(str, codes.tolist())) + "\n")
    return path


@pytest.fixture(scope="module")
def ideal_lines():
    return list(map(str, record().tolist()))


def figures_and_rows(text):
    lines = text.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    rows = [line.split() for line in lines if " = " not in line]
    return figures, rows


def test_cli_ideal(tmp_path, ideal_lines):
    path = tmp_path / "ideal.txt"
    path.write_text("\n".join(ideal_lines) + "\n")
    p = run(path)
    assert p.returncode == 0, p.stderr
    figures, rows = figures_and_rows(p.stdout)
    for name in ("dnl_min_lsb", "dnl_max_lsb", "inl_min_lsb", "inl_max_lsb", "offset_lsb",
                 "amplitude_lsb", "samples_needed", "beta", "confidence"):
        float(figures[name])
    assert int(figures["samples"]) == N
    assert figures["inl_line"] == "endpoint"
    assert abs(float(figures["dnl_min_lsb"])) <= BETA and abs(float(figures["dnl_max_lsb"])) <= BETA
    assert [int(r[0]) for r in rows] == list(range(1, M - 1))     # inner codes only
    r = cd.analyse(record())
    assert float(rows[99][1]) == pytest.approx(r.dnl_lsb[100], abs=1e-4)
    assert float(rows[99][2]) == pytest.approx(r.inl_lsb[100], abs=1e-4)


def test_cli_missing_code(capsys, tmp_path):
    path = write(tmp_path / "m.txt", record(moved([(601, -1.0)])))
    status, out, err = run_here(capsys, path)
    assert status == 0, err
    figures, rows = figures_and_rows(out)
    assert float(figures["dnl_min_lsb"]) == -1 and int(figures["missing_codes"]) == 1
    assert rows[599][:2] == ["600", "-1.0000"]


def test_cli_options(capsys, tmp_path):
    # An 8-bit record at beta = 0.2 and 95 %: about 40,600 samples needed.
    path = write(tmp_path / "r8.txt", record(np.arange(1, 256) - 128, n=80_000,
                                             amplitude=1.05 * 128))
    status, out, err = run_here(capsys, path, "--bits", "8", "--beta", "0.2",
                                "--confidence", "0.95")
    assert status == 0, err
    figures, rows = figures_and_rows(out)
    assert int(figures["samples_needed"]) == cd.required_samples(8, 0.2, 0.95,
                                                                 float(figures["overrange"]))
    assert len(rows) == 254


def refused(p, words):
    assert p.returncode != 0
    assert p.stdout == ""
    assert words in p.stderr


def test_cli_under_ranged(tmp_path):
    # Under-range is judged before the length: a short record shows it.
    refused(run(write(tmp_path / "u.txt", record(amplitude=0.98 * 512, n=200_000))),
            "under-ranged")


def test_cli_truncated(tmp_path, ideal_lines):
    path = tmp_path / "t.txt"
    path.write_text("\n".join(ideal_lines[:1_000_000]) + "\n")
    refused(run(path), "truncated")


def test_cli_garbled(tmp_path, ideal_lines):
    lines = ideal_lines[:200_000]
    lines[1234] = "12x"
    path = tmp_path / "g.txt"
    path.write_text("\n".join(lines) + "\n")
    refused(run(path), "line 1235")


def test_cli_out_of_range(tmp_path, ideal_lines):
    lines = ideal_lines[:200_000]
    lines[150_000] = "1024"
    path = tmp_path / "o.txt"
    path.write_text("\n".join(lines) + "\n")
    refused(run(path), "code 1024 (sample 150000) lies outside 0..1023")


def test_cli_missing_file(tmp_path):
    refused(run(tmp_path / "none.txt"), "cannot read")


def test_cli_empty_file(tmp_path):
    path = tmp_path / "e.txt"
    path.write_text("")
    refused(run(path), "empty")


@pytest.mark.parametrize("bad", ["1.5", "", "abc", "3 4", "1_000", "0x10", "99999999999999999999"])
def test_garbled_lines(capsys, tmp_path, bad):
    lines = [str(k) for k in range(2000)]
    lines[1234] = bad
    path = tmp_path / "g.txt"
    path.write_text("\n".join(lines) + "\n")
    status, out, err = run_here(capsys, path)
    assert status != 0 and out == "" and "line 1235" in err


@pytest.mark.parametrize("text, words", [("\n\n", "empty"), ("0\n1023\n-1\n", "code -1"),
                                         ("0\r\n1023\r\n2000\r\n", "code 2000")])
def test_bad_files(capsys, tmp_path, text, words):
    path = tmp_path / "b.txt"
    path.write_text(text)
    status, out, err = run_here(capsys, path)
    assert status != 0 and out == "" and words in err


@pytest.mark.parametrize("options", [("--bits", "1"), ("--bits", "x"), ("--beta", "0"),
                                     ("--confidence", "1.5")])
def test_bad_options(capsys, tmp_path, options):
    path = tmp_path / "s.txt"
    path.write_text("0\n1023\n")
    status, out, err = run_here(capsys, path, *options)
    assert status != 0 and out == "" and err
