"""Code-density (sine histogram) test of a converter's record of output codes.

After Doernberg, Lee and Hodges, "Full-Speed Testing of A/D Converters"
(1984): the record count of section 2.3 and its appendix, the offset and the
transitions of section 4.1. Its equations (4.5) and (4.6) are garbled as
printed; from (4.3) the offset is V_o = A sin((pi/2)(p_p - p_n)).

Units are LSB: the average width of the inner codes 1 .. 2^n - 2, so the inner
DNL sums to zero and the gain is not measured (the sine's amplitude is known
only through the codes). Conventions:
- Transition T_k is the input at which the code goes from k - 1 to k, with the
  mid-scale transition T_(2^(n-1)) at 0.
- offset_lsb is the sine's centre above the converter's mid-scale transition:
  positive when a centred input gives more codes at or above mid-scale than
  below, i.e. the converter's transitions lie offset_lsb below the ideal ones.
- INL is fitted to the end-point line through T_1 and T_(2^n - 1); the INL of
  code k is that of its lower transition T_k.
- The end codes 0 and 2^n - 1 are open-ended: they have no width, hence no DNL
  (NaN in the arrays, no line on the command line). Their counts give the
  sine's amplitude.

The estimate is only as good as the sine: it must be over-ranged, at a
frequency incommensurate with the sample rate (section 2.2), and pure. With a
deterministic incommensurate phase the counts are far more even than the
binomial ones the record count assumes; with random phases the counts of the
cumulative histogram scatter by sqrt(N p (1 - p)), which at mid-scale puts
a sigma of A*pi/(2 sqrt(N)) LSB on the offset and the INL (0.77 LSB for
1.2 M samples of a 5 % over-ranged sine).
"""

import argparse
import math
import pathlib
import sys
from dataclasses import dataclass

import numpy as np
from scipy.stats import norm

INL_LINE = "endpoint"


class RecordError(ValueError):
    """A record that cannot be judged: it gives an error, never a figure."""


def z_two_sided(confidence):
    """Z_(alpha/2): the standard normal quantile of a two-sided interval."""
    if not 0.0 < confidence < 1.0:
        raise ValueError(f"confidence must lie strictly between 0 and 1, got {confidence}")
    alpha = 1.0 - confidence
    return float(norm.ppf(1.0 - alpha / 2.0))


def required_samples(bits, beta=0.1, confidence=0.99, overrange_eps=0.0):
    """Section 2.3, eq. (2.8) and appendix (A15), for a sine of amplitude (1 + eps) 2^(n-1) LSB.

    The least likely inner code is the one at the sine's centre, p = 1/(pi A)
    (A14 with arcsin x = x); its width is known within beta of itself at the
    confidence when Z^2 / (N beta^2) <= p (A13):
        N >= (1 + eps) Z^2 pi 2^(n-1) / beta^2.
    """
    _check_bits(bits)
    if not beta > 0.0:
        raise ValueError(f"beta must be positive, got {beta}")
    if not overrange_eps > -1.0:
        raise ValueError(f"over-range must exceed -1, got {overrange_eps}")
    z = z_two_sided(confidence)
    return math.ceil((1.0 + overrange_eps) * z * z * math.pi * 2 ** (bits - 1) / beta ** 2)


@dataclass
class CodeDensity:
    """The test's result; arrays are indexed by code, NaN where a code has no such figure."""

    bits: int
    beta: float
    confidence: float
    z: float
    samples: int
    samples_needed: int
    amplitude_lsb: float      # the sine's amplitude in average inner code widths
    overrange: float          # amplitude over 2^(n-1) LSB, minus 1
    offset_lsb: float         # sine's centre above the mid-scale transition
    counts: np.ndarray        # histogram H[k], every code
    transitions_lsb: np.ndarray  # T_k at index k, k = 1 .. 2^n - 1; index 0 NaN
    dnl_lsb: np.ndarray       # inner codes 1 .. 2^n - 2; end codes NaN
    inl_lsb: np.ndarray       # of T_k at index k, k = 1 .. 2^n - 1; index 0 NaN
    inl_line: str
    missing_codes: np.ndarray  # inner codes with no count (DNL exactly -1)

    @property
    def inner(self):
        return slice(1, 2 ** self.bits - 1)

    @property
    def dnl_min_lsb(self):
        return float(np.min(self.dnl_lsb[self.inner]))

    @property
    def dnl_max_lsb(self):
        return float(np.max(self.dnl_lsb[self.inner]))

    @property
    def inl_min_lsb(self):
        return float(np.min(self.inl_lsb[1:]))

    @property
    def inl_max_lsb(self):
        return float(np.max(self.inl_lsb[1:]))


def _check_bits(bits):
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or not 2 <= bits <= 24:
        raise ValueError(f"bits must be an integer from 2 to 24, got {bits!r}")


def histogram(codes, bits=10):
    """H[k], the number of samples of code k, k = 0 .. 2^n - 1."""
    _check_bits(bits)
    codes = np.asarray(codes)
    if codes.ndim != 1:
        raise RecordError(f"a record is one sequence of codes, got an array of shape {codes.shape}")
    if codes.size == 0:
        raise RecordError("the record is empty")
    if not np.issubdtype(codes.dtype, np.integer):
        raise RecordError(f"codes must be integers, got {codes.dtype}")
    top = 2 ** bits - 1
    low, high = int(codes.min()), int(codes.max())
    if low < 0 or high > top:
        bad = low if low < 0 else high
        where = int(np.flatnonzero(codes == bad)[0])
        raise RecordError(f"code {bad} (sample {where}) lies outside 0..{top} for {bits} bits")
    return np.bincount(codes.astype(np.int64, copy=False), minlength=top + 1)


def analyse(codes, bits=10, beta=0.1, confidence=0.99):
    """The code-density test of a record of output codes."""
    return analyse_histogram(histogram(codes, bits), bits, beta, confidence)


def analyse_histogram(counts, bits=10, beta=0.1, confidence=0.99):
    """The code-density test of a histogram H[k] of every code k."""
    _check_bits(bits)
    m = 2 ** bits
    h = np.asarray(counts)
    if h.shape != (m,) or not np.issubdtype(h.dtype, np.integer) or (h < 0).any():
        raise RecordError(f"a histogram is {m} non-negative integer counts, got {h.dtype} {h.shape}")
    n_t = int(h.sum())
    if n_t == 0:
        raise RecordError("the record is empty")
    ends = [name for name, count in (("0", h[0]), (str(m - 1), h[m - 1])) if count == 0]
    if ends:
        raise RecordError(f"under-ranged: no sample of end code {' or '.join(ends)}; "
                          "the sine must over-range both ends")

    # Cumulative histogram CH(k): samples below transition k (codes 0 .. k-1).
    ch = np.concatenate(([0], np.cumsum(h)))[: m]          # ch[k] for k = 0 .. m-1
    # (4.13): T_k = V_o - A cos(pi CH(k) / N_t); here in units of A about the sine's centre.
    t = -np.cos(np.pi * ch / n_t)
    t[0] = np.nan

    # Amplitude from the end-code counts: the inner span T_(m-1) - T_1 is m - 2 LSB,
    # T_1 = -A cos(pi H[0] / N_t), T_(m-1) = A cos(pi H[m-1] / N_t).
    amplitude = (m - 2) / (math.cos(math.pi * h[m - 1] / n_t) + math.cos(math.pi * h[0] / n_t))
    overrange = amplitude / 2 ** (bits - 1) - 1.0

    z = z_two_sided(confidence)
    needed = required_samples(bits, beta, confidence, overrange)
    if n_t < needed:
        raise RecordError(f"truncated: {n_t} samples, but beta = {beta} LSB at {confidence:.4g} "
                          f"confidence needs {needed} for this record's amplitude "
                          f"({amplitude:.1f} LSB, over-range {overrange:+.4f})")

    # Offset, section 4.1: N_n counts codes 0 .. 2^(n-1) - 1, N_p the rest (4.1);
    # from (4.3), V_o = A sin((pi/2)(p_p - p_n)).
    n_n = int(h[: m // 2].sum())
    n_p = n_t - n_n
    offset = amplitude * math.sin(math.pi / 2 * (n_p - n_n) / n_t)

    # Transitions with the mid-scale transition at 0: T_k = V_o + A t_k.
    transitions = offset + amplitude * t

    # DNL from adjacent transitions over the average inner width; INL from the
    # end-point line through T_1 and T_(m-1).
    k = np.arange(m)
    width = (transitions[m - 1] - transitions[1]) / (m - 2)
    dnl = np.full(m, np.nan)
    dnl[1 : m - 1] = (transitions[2:m] - transitions[1 : m - 1]) / width - 1.0
    inl = (transitions - transitions[1]) / width - (k - 1)
    inl[0] = np.nan

    return CodeDensity(
        bits=bits, beta=beta, confidence=confidence, z=z,
        samples=n_t, samples_needed=needed,
        amplitude_lsb=amplitude, overrange=overrange, offset_lsb=offset,
        counts=h, transitions_lsb=transitions, dnl_lsb=dnl, inl_lsb=inl,
        inl_line=INL_LINE, missing_codes=np.flatnonzero(h[1 : m - 1] == 0) + 1,
    )


_INTEGER_BYTES = b"0123456789+- \t\r\n"


def read_codes(path):
    """One integer code a line; a final newline is allowed, nothing else that is not a code."""
    try:
        data = pathlib.Path(path).read_bytes()
    except OSError as err:
        raise RecordError(f"cannot read: {err.strerror}") from None
    if not data.strip():
        raise RecordError("empty file")
    lines = data.split(b"\n")
    if lines[-1] == b"":
        lines.pop()
    if not data.translate(None, _INTEGER_BYTES):
        try:
            return np.array(lines).astype(np.int64)
        except (ValueError, OverflowError):
            pass
    for number, line in enumerate(lines, 1):
        text = line.strip()
        shown = line.decode("utf-8", "replace")[:40]
        if not text or text.translate(None, b"0123456789+-"):
            raise RecordError(f"line {number}: {shown!r} is not an integer code")
        try:
            value = int(text)
        except ValueError:
            raise RecordError(f"line {number}: {shown!r} is not an integer code") from None
        if abs(value) >= 2 ** 62:
            raise RecordError(f"line {number}: {shown!r} is far outside any code range")
    raise RecordError("unreadable record")


def report(result):
    """The name = value lines and one 'CODE DNL INL' line a inner code."""
    lines = [
        f"bits = {result.bits}",
        f"samples = {result.samples}",
        f"samples_needed = {result.samples_needed}",
        f"beta = {result.beta:g}",
        f"confidence = {result.confidence:g}",
        f"z = {result.z:.4f}",
        f"amplitude_lsb = {result.amplitude_lsb:.3f}",
        f"overrange = {result.overrange:.5f}",
        f"offset_lsb = {result.offset_lsb:.4f}",
        f"inl_line = {result.inl_line}",
        f"dnl_min_lsb = {result.dnl_min_lsb:.4f}",
        f"dnl_max_lsb = {result.dnl_max_lsb:.4f}",
        f"inl_min_lsb = {result.inl_min_lsb:.4f}",
        f"inl_max_lsb = {result.inl_max_lsb:.4f}",
        f"missing_codes = {result.missing_codes.size}",
        f"end_count_low = {int(result.counts[0])}",
        f"end_count_high = {int(result.counts[-1])}",
    ]
    for k in range(1, 2 ** result.bits - 1):
        lines.append(f"{k} {result.dnl_lsb[k]:.4f} {result.inl_lsb[k]:.4f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.code_density",
        description="Code-density test of a record of codes, one integer a line. "
                    "Inner codes get a 'CODE DNL INL' line; the end codes, open-ended, get none.")
    parser.add_argument("file")
    parser.add_argument("--bits", type=int, default=10)
    parser.add_argument("--beta", type=float, default=0.1, help="DNL precision, LSB (default 0.1)")
    parser.add_argument("--confidence", type=float, default=0.99, help="(default 0.99)")
    args = parser.parse_args(argv)
    try:
        required_samples(args.bits, args.beta, args.confidence)
    except ValueError as err:
        parser.error(str(err))
    try:
        result = analyse(read_codes(args.file), args.bits, args.beta, args.confidence)
    except (RecordError, ValueError) as err:
        print(f"code_density: {args.file}: {err}", file=sys.stderr)
        return 1
    sys.stdout.write(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
