"""The converter's transfer: charge redistribution on the two arrays, the
comparator's threshold and noise, the sampled signal's harmonics.

Per side s (P, N), groups g = C8 .. C0, CD with capacitances C_sg, and Cp_s on the
top plate; C_s = sum_g C_sg + Cp_s. In track the top plates sit at VCM and the
sampling groups' bottom plates at the input (all ten groups in the low range, C8
alone in the full range); the others at VMID. At the sampling instant the top
plate's charge is fixed, and once every bottom plate is at VMID

    V_top,s = VCM - sum_{g sampling} C_sg (V_in,s - VMID) / C_s .

Decision k (D9 first) reads D = 1 when V_top,P - V_top,N + n < V_th: the
comparator's threshold V_th (its systematic offset at the top plates) and its
noise n, a fresh draw each decision. On D the next group leaves VMID: to VREF on
P and VREFN on N for D = 1, the reverse for D = 0, which moves the plates by

    dV_top,s = C_sg (V_target,s - VMID) / C_s .

D9..D0 is the code. Sampling noise kT/C is one draw a sample on the
differential top-plate voltage. Units are drawn one at a time from the kit's
cap_cmim matching, sigma(dC/C) = 1 % um / sqrt(W L).
"""

from dataclasses import dataclass, field

import numpy as np

BITS = 10
SIGMA_UNIT_UM = 0.01          # the kit's cap_cmim matching: 1 % * um / sqrt(area)
RANGES = {"low": 0, "full": 1}


def lsb(range_name):
    """One LSB of the differential input, V: 1 V / 1024 (low), 2 V / 1024 (full)."""
    return (1 + RANGES[range_name]) / 2 ** BITS


def centre_input(code, range_name):
    """Differential input at the centre of `code`: (code - 511.5) LSB."""
    return (np.asarray(code, dtype=float) - (2 ** (BITS - 1) - 0.5)) * lsb(range_name)


@dataclass
class Side:
    """One side's array: group capacitances C8 .. C0, CD and the top plate's Cp (F)."""
    groups: np.ndarray
    cp: float

    @property
    def total(self):
        return float(self.groups.sum() + self.cp)


def draw_side(array, unit_cap, cp, rng=None):
    """A side from the extracted array: each unit unit_cap * (1 + sigma * N(0, 1))
    with sigma from its own area, plus its bus's wiring to the top plate.
    rng None draws nothing (the nominal array)."""
    from model.extracted import GROUPS
    caps = []
    for g in GROUPS:
        areas = np.asarray(array.unit_areas[g])
        if rng is None:
            units = unit_cap * areas / areas.mean()
        else:
            sigma = SIGMA_UNIT_UM / np.sqrt(areas)
            units = unit_cap * areas / areas.mean() * (1.0 + sigma * rng.standard_normal(areas.size))
        caps.append(units.sum() + array.wire_to_top[g])
    return Side(np.array(caps), cp)


@dataclass
class Levels:
    """The reference and common-mode levels the arrays see, V."""
    vref: float
    vrefn: float
    vmid: float
    vcm: float


@dataclass
class Converter:
    p: Side
    n: Side
    levels: Levels
    vth: float = 0.0                  # comparator threshold at the top plates, V (differential)
    noise_cmp: float = 0.0            # comparator noise, V rms a decision, at the top plates
    noise_ktc: float = 0.0            # sampled kT/C noise, V rms a sample, differential top plate
    harmonics: dict = field(default_factory=dict)   # range -> {k: complex h_k} of the sampled input

    def sampling(self, range_name):
        """Indices of the groups that sample the input in this range."""
        return slice(0, 10) if RANGES[range_name] == 0 else slice(0, 1)

    def top_after_sampling(self, vind, range_name):
        """V_top,P - V_top,N once every bottom plate is at VMID, for the held input vind."""
        lv = self.levels
        s = self.sampling(range_name)
        vinp = lv.vcm + vind / 2
        vinn = lv.vcm - vind / 2
        return (-(self.p.groups[s].sum() * (vinp - lv.vmid)) / self.p.total
                + (self.n.groups[s].sum() * (vinn - lv.vmid)) / self.n.total)

    def convert(self, vind, range_name, rng=None):
        """Codes for held inputs vind (V, differential); rng None is noise off."""
        lv = self.levels
        vind = np.asarray(vind, dtype=float)
        vdiff = self.top_after_sampling(vind, range_name)
        if rng is not None and self.noise_ktc > 0:
            vdiff = vdiff + self.noise_ktc * rng.standard_normal(vind.shape)
        code = np.zeros(vind.shape, dtype=np.int64)
        for bit in range(BITS - 1, -1, -1):
            seen = vdiff
            if rng is not None and self.noise_cmp > 0:
                seen = vdiff + self.noise_cmp * rng.standard_normal(vind.shape)
            d = seen < self.vth
            code |= d.astype(np.int64) << bit
            if bit > 0:
                g = BITS - 1 - bit            # D9 moves C8 (index 0) ... D1 moves C0 (index 8)
                target_p = np.where(d, lv.vref, lv.vrefn)
                target_n = np.where(d, lv.vrefn, lv.vref)
                vdiff = (vdiff + self.p.groups[g] * (target_p - lv.vmid) / self.p.total
                         - self.n.groups[g] * (target_n - lv.vmid) / self.n.total)
        return code

    def gain(self, range_name):
        """Top-plate volts per volt of differential input, a * k (nominal sense)."""
        return float(-(self.top_after_sampling(1e-3, range_name)
                       - self.top_after_sampling(0.0, range_name)) / 1e-3)

    def threshold_for_input_offset(self, vos, range_name):
        """V_th that puts the first decision's threshold at input vos (V)."""
        return float(self.top_after_sampling(vos, range_name))

    def sampled_sine(self, amplitude, phase, range_name):
        """The held input for a tone A cos(phase), with this range's harmonics."""
        x = amplitude * np.cos(phase)
        for k, h in self.harmonics.get(range_name, {}).items():
            x = x + amplitude * abs(h) * np.cos(k * phase + np.angle(h))
        return x
