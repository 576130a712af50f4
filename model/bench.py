"""The error-and-noise model on the extracted array (architecture section 6):
its figures at a corner from the converter bench's runs, and the model_held bench.

    python3 -m model.bench --held     the `model_held` bench: the low range's SNDR from its
                                      held tone alone (the short bench of a planted circuit fault)

The converter bench (benches/converter.py) calls model_figures() with its own
runs at the corner, on the netlist that signoff gives. What comes from where:
- group capacitances and the array's own Cp: the extracted cdac_array in
  $SIGNOFF_NETLIST (units counted, wiring read); the unit's value at the corner
  and the rest of Cp (trunk, top switch, preamp) from the noise deck's AC run
  (Ctot with every bottom plate driven, and the top-plate node);
- comparator noise and sampled kT/C noise: the noise deck (benches/noise.sp) at
  the corner's process and supply and at 85 C, the range's hottest (as the
  noise row; at 0 C its fixtures' operating point fails), at the top plates;
- the comparator's threshold per range: the offset deck (benches/offset.sp),
  no mismatch sample: the input that flips D9;
- each range's sampling harmonics 2..9: the thd deck (benches/thd.sp) in that
  range, its 64 held samples of 30 cycles (117.19 kHz) after its settling run,
  the held record's harmonics relative to its fundamental;
- VREF at the pin (its drop through the source), VMID and VCM: averages over
  the convert decks' steady conversions of the range (benches/convert_low.sp,
  convert_full.sp), whose eight centre codes a range are the transistors' side
  of agreement_lsb.
Not in the model, and why: settling (every step settles within its half cycle
by design, the convert decks' codes exact); kickback (at most 0.07 LSB, the
comparator bench); top-plate leakage (0.1 nA at ff_hot, 0.1 LSB over a
conversion at most, budget in architecture section 3); the threshold's change
with the residue's common mode during a conversion (constant by design).
"""

import argparse
import math
import os
import sys

import numpy as np

from model import blocks, code_density, sar
from model.extracted import GROUPS, NetlistError, read_array

DRAWS = 30
SEED = 20261225
CD_BETA = 0.1
CD_CONFIDENCE = 0.99
CD_OVERRANGE = 0.05            # the code-density sine: 5 % past both ends
CD_FREQ = (3 - math.sqrt(5)) / 2   # f/fs: the golden section, incommensurate (about 95.5 kHz)
SNDR_N, SNDR_CYCLES = 4096, 1801   # coherent: 1801 / 4096 x 250 kHz = 109.9 kHz
SNDR_DBFS = -1.0
CODES = (1, 255, 256, 511, 512, 767, 768, 1022)   # the convert decks' centre inputs, per range
HARMONICS = range(2, 10)
# model_held's tone: 15 cycles in 32 samples (117.19 kHz), one coherent half of the thd
# deck's record after the same settling run; harmonics 2..9 land on bins 2, 13, 4, 11, 6, 9, 8, 7
HELD_RECORD = (".param nsam=64 ncyc=30", ".param nsam=32 ncyc=15")
NOISE_TEMP = 85   # the noise deck runs at the range's hottest, as the noise row does


def harmonics_from_record(path):
    """{k: h_k} of the sampled input from a held record of benches/thd.sp: the top
    plates hold -a k VIND, so the record is negated; h_k = X_k / X_1 with the
    phase taken against k times the fundamental's (folded bins conjugated)."""
    from benches.thd_fft import read_record
    _, cycles, values = read_record(path)
    n = len(values)
    x = np.fft.fft(-(values - values.mean()))
    x1 = x[cycles]
    if not abs(x1) > 0:
        raise blocks.BlockError(f"{path}: no fundamental")
    out = {}
    for k in HARMONICS:
        xk = x[(k * cycles) % n]
        out[k] = abs(xk) / abs(x1) * np.exp(1j * (np.angle(xk) - k * np.angle(x1)))
    return out, 2 * abs(x1) / n


def sndr_db(codes, cycles):
    """SNDR of a coherent record: the fundamental's bin over every other bin but DC."""
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    return 10 * math.log10(signal / rest)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise blocks.BlockError(f"${name} is not set: the bench runs under signoff")
    return value


def build_converter(array, noise, levels):
    """The nominal converter from the netlist's array and the noise deck's AC."""
    ctot = noise["ctot_pf"] * 1e-12
    cnode = noise["cnode_pf"] * 1e-12
    wire = sum(array.wire_to_top.values())
    units = sum(array.units(g) for g in GROUPS)
    unit_cap = (ctot - wire) / units
    cp = cnode - ctot
    if not (0 < unit_cap and 0 < cp < 0.2 * ctot):
        raise blocks.BlockError(f"capacitances out of reason: unit {unit_cap:.4g} F, Cp {cp:.4g} F")
    side = sar.draw_side(array, unit_cap, cp)
    conv = sar.Converter(side, sar.draw_side(array, unit_cap, cp), levels,
                         noise_cmp=noise["noise_cmp_top_mv"] * 1e-3,
                         noise_ktc=noise["noise_ktc_top_mv"] * 1e-3)
    return conv, unit_cap, cp


def drawn(conv, array, unit_cap, rng):
    """The same converter with both sides' units drawn from the kit's matching."""
    return sar.Converter(sar.draw_side(array, unit_cap, conv.p.cp, rng),
                         sar.draw_side(array, unit_cap, conv.n.cp, rng),
                         conv.levels, conv.vth, conv.noise_cmp, conv.noise_ktc, conv.harmonics)


def density_record(conv, range_name, rng, samples):
    amplitude = (1 + CD_OVERRANGE) * 0.5 * (1 + sar.RANGES[range_name])
    phase = 2 * math.pi * CD_FREQ * np.arange(samples) + 0.1
    return conv.convert(conv.sampled_sine(amplitude, phase, range_name), range_name, rng)


def sndr_record(conv, range_name, rng):
    amplitude = 10 ** (SNDR_DBFS / 20) * 0.5 * (1 + sar.RANGES[range_name])
    phase = 2 * math.pi * SNDR_CYCLES * np.arange(SNDR_N) / SNDR_N + 0.3
    return conv.convert(conv.sampled_sine(amplitude, phase, range_name), range_name, rng)


def held_only(array, folder, header, netlist):
    """The model_held bench: the low range's held tone alone, then the model's SNDR
    of that range with the nominal levels, unit mismatch, and noise off."""
    blocks.run("held_low", "benches/thd.sp", folder, header, netlist,
               edits=[("set ranges = ( 1 0 )", "set ranges = ( 0 )"), HELD_RECORD])
    vref = float(env("SIGNOFF_VREF"))
    levels = sar.Levels(vref, 0.0, vref / 2, float(env("SIGNOFF_VDD")) / 2)
    # Cp: the extracted wiring alone; the trunk and the devices scale input and
    # steps alike, so with noise off and no threshold they move no code
    unit_cap, cp = unit_at_corner(array, folder, header, netlist), array.cp_wire
    conv = sar.Converter(sar.draw_side(array, unit_cap, cp), sar.draw_side(array, unit_cap, cp), levels)
    conv.harmonics["low"], _ = harmonics_from_record(os.path.join(folder, "held_low", "thd_low.txt"))
    hd = 10 * math.log10(sum(abs(h) ** 2 for h in conv.harmonics["low"].values()))
    worst = math.inf
    for i in range(DRAWS):
        one = drawn(conv, array, unit_cap, np.random.default_rng([SEED, i]))
        worst = min(worst, sndr_db(sndr_record(one, "low", None), SNDR_CYCLES))
    print(f"held_thd_low_dbc = {hd:.2f}")
    print("sndr_held_low_db: worst of 30 draws of unit mismatch, the low range's held-tone harmonics, noise off")
    print(f"sndr_held_low_db = {worst:.3f}")


def unit_at_corner(array, folder, header, netlist):
    """The kit's cap_cmim at the corner for the extracted units' W and L (one AC point)."""
    from model.extracted import GROUPS as groups
    areas = {round(a, 6) for g in groups for a in array.unit_areas[g]}
    if len(areas) != 1:
        raise blocks.BlockError(f"the units are not all one size: {sorted(areas)} um^2")
    side = math.sqrt(areas.pop())
    found = blocks.run("unit", "benches/model_unit.sp", folder, header, netlist,
                       edits=[(".param uw=2.5u ul=2.5u", f".param uw={side:.6g}u ul={side:.6g}u")],
                       owes=("unit_ff",))
    return found["unit_ff"] * 1e-15


def model_figures(array, folder, runs):
    """The model's figures at the corner from the converter bench's runs {name: figures}:
    levels and the eight codes a range from convert_{low,full}, harmonics from the
    records of thd_{low,full} in folder, threshold from offset, noise and Ctot from
    noise. Prints dnl_*, inl_*, sndr_* and agreement_lsb."""
    noise = runs["noise"]
    ranges = ("low", "full")
    print(f"ctot_pf = {noise['ctot_pf']:.5g}")
    print(f"cp_array_ff = {array.cp_wire * 1e15:.4g}")
    convs, figures = {}, {}
    for r in ranges:
        run = runs[f"convert_{r}"]
        levels = sar.Levels(run[f"vref_{r}_v"], 0.0, run[f"vmid_{r}_v"], run[f"vcm_{r}_v"])
        conv, unit_cap, cp = build_converter(array, noise, levels)
        conv.harmonics[r], held_gain = harmonics_from_record(
            os.path.join(folder, f"thd_{r}", f"thd_{r}.txt"))
        vos = runs["offset"][f"offset_{r}_mv"] * 1e-3
        conv.vth = conv.threshold_for_input_offset(vos, r)
        convs[r] = (conv, unit_cap)
        hd = 10 * math.log10(sum(abs(h) ** 2 for h in conv.harmonics[r].values()))
        amp = 10 ** (-1 / 20) * 0.5 * (1 + sar.RANGES[r])
        print(f"model, {r} range: unit {unit_cap * 1e15:.4f} fF, Cp {cp * 1e15:.1f} fF, gain a*k {conv.gain(r):.5f} "
              f"(held tone {held_gain / amp:.5f}), VREF {levels.vref:.6f} V, VMID {levels.vmid:.5f} V, "
              f"threshold {vos * 1e3:+.3f} mV at the input, harmonics 2-9 {hd:.1f} dBc")
        vref_source = float(env("SIGNOFF_VREF"))
        print(f"model, {r} range, the effects on codes: the VREF pin's drop "
              f"{(vref_source - levels.vref) / vref_source * 511:+.3f} LSB at the end codes, "
              f"the comparator's threshold {vos / sar.lsb(r):+.3f} LSB, Cp none (it scales input and steps alike)")
        print(f"vref_{r}_v = {levels.vref:.6g}")
        print(f"held_thd_{r}_dbc = {hd:.2f}")
        # agreement: nominal array, noise off, the convert deck's eight centre inputs
        model_codes = conv.convert(sar.centre_input(np.array(CODES), r), r)
        worst = 0
        for k, code in enumerate(CODES):
            tr = int(round(run[f"centre_{r}_{k}"]))
            worst = max(worst, abs(int(model_codes[k]) - tr))
            print(f"agreement {r} {code}: transistors {tr}, model {int(model_codes[k])}")
        figures[f"agreement_{r}"] = worst
    print(f"agreement_lsb = {max(figures['agreement_low'], figures['agreement_full'])}")

    samples = code_density.required_samples(sar.BITS, CD_BETA, CD_CONFIDENCE, 2 * CD_OVERRANGE)
    print(f"code_density_samples = {samples}")
    worst = {}
    records = {}
    for r in ranges:
        conv, unit_cap = convs[r]
        worst[r] = {"dnl": (0.0, -1), "inl": (0.0, -1), "sndr": (math.inf, -1)}
        for i in range(DRAWS):
            one = drawn(conv, array, unit_cap, np.random.default_rng([SEED, i]))
            cd = code_density.analyse(density_record(one, r, np.random.default_rng([SEED, i, sar.RANGES[r], 1]),
                                                     samples), sar.BITS, CD_BETA, CD_CONFIDENCE)
            dnl = max(abs(cd.dnl_min_lsb), abs(cd.dnl_max_lsb))
            inl = max(abs(cd.inl_min_lsb), abs(cd.inl_max_lsb))
            codes = sndr_record(one, r, np.random.default_rng([SEED, i, sar.RANGES[r], 2]))
            s = sndr_db(codes, SNDR_CYCLES)
            if dnl > worst[r]["dnl"][0]:
                worst[r]["dnl"] = (dnl, i)
                records[(r, "cd")] = cd
            if inl > worst[r]["inl"][0]:
                worst[r]["inl"] = (inl, i)
            if s < worst[r]["sndr"][0]:
                worst[r]["sndr"] = (s, i)
                records[(r, "sndr")] = codes
        write_records(folder, r, records[(r, "cd")], records[(r, "sndr")])
    for r in ranges:
        for name, unit in (("dnl", "lsb"), ("inl", "lsb"), ("sndr", "db")):
            value, draw = worst[r][name]
            print(f"{name}_{r}: the model's worst of {DRAWS} draws at draw {draw}")
            print(f"{name}_{r}_{unit} = {value:.4f}")


def write_records(folder, r, cd, codes):
    """The worst draw's DNL and INL against code, and its SNDR record, for the datasheet's plots."""
    with open(os.path.join(folder, f"dnl_inl_{r}.txt"), "w", encoding="ascii") as out:
        out.write("# code dnl_lsb inl_lsb (worst-DNL draw, code-density test)\n")
        for k in range(1, 2 ** sar.BITS - 1):
            out.write(f"{k} {cd.dnl_lsb[k]:.5f} {cd.inl_lsb[k]:.5f}\n")
    np.savetxt(os.path.join(folder, f"sndr_{r}.txt"), codes, fmt="%d",
               header=f"codes of the worst-SNDR draw, {SNDR_N} samples, {SNDR_CYCLES} cycles")


def describe_array(array):
    print(f"array: {sum(array.units(g) for g in GROUPS)} units a side, {array.dummies} dummies, "
          f"wiring to the top plate {sum(array.wire_to_top.values()) * 1e15:.1f} fF from the buses, "
          f"{array.cp_wire * 1e15:.1f} fF to the rest (extracted)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench", description=__doc__.splitlines()[0])
    parser.add_argument("--held", action="store_true", help="the model_held bench")
    args = parser.parse_args(argv)
    if not args.held:
        parser.error("the model's full figures come from the converter bench "
                     "(python3 -m benches.converter); this command runs model_held alone: give --held")
    try:
        header, netlist, folder = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
        array = read_array(netlist)
        describe_array(array)
        held_only(array, folder, header, netlist)
    except (blocks.BlockError, NetlistError, code_density.RecordError) as err:
        print(f"model bench: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
