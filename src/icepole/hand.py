import math
import sys
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
FLICKER_AT = 1e3


class HandError(Exception):
    pass


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise HandError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise HandError(f"{name} {value!r} must be a positive finite number")
    return value


def _values(**named):
    return [_positive(name, value) for name, value in named.items()]


def decibels(gain):
    return 20 * math.log10(_positive("gain", gain))


def parallel(first, second):
    first, second = _values(first=first, second=second)
    return first * second / (first + second)


# bandwidth and slew
def unity_gain_frequency(gm1, cc):
    gm1, cc = _values(gm1=gm1, cc=cc)
    return gm1 / (2 * math.pi * cc)


def slew_rate(tail, cc):
    tail, cc = _values(tail=tail, cc=cc)
    return tail / cc


# poles, section III of the folded-cascode document
def dominant_pole(gm2, r1, r2, cc):
    gm2, r1, r2, cc = _values(gm2=gm2, r1=r1, r2=r2, cc=cc)
    return 1 / (2 * math.pi * gm2 * r1 * r2 * cc)


def nondominant_pair(gm2, gmc, cc, c1):
    gm2, gmc, cc, c1 = _values(gm2=gm2, gmc=gmc, cc=cc, c1=c1)
    return math.sqrt(gm2 * gmc / (cc * c1)) / (2 * math.pi)


def nondominant_pair_loaded(gm2, gmc, c1, cload):
    gm2, gmc, c1, cload = _values(gm2=gm2, gmc=gmc, c1=c1, cload=cload)
    return math.sqrt(gm2 * gmc / (c1 * cload)) / (2 * math.pi)


# gain, equation (2)
def cascode_resistance(gm, ro, ro_source=None):
    gm, ro = _values(gm=gm, ro=ro)
    ro_source = ro if ro_source is None else _positive("ro_source", ro_source)
    return gm * ro * ro_source


def dc_gain(gm1, rocas_n, rocas_p, gm_on, gm_op, ro_on, ro_op):
    gm1, gm_on, gm_op = _values(gm1=gm1, gm_on=gm_on, gm_op=gm_op)
    return gm1 * parallel(rocas_n, rocas_p) * (gm_on + gm_op) * parallel(ro_on, ro_op)


# noise and offset terms
@dataclass(frozen=True)
class Device:
    gm: float
    area: float
    gamma: float | None = None
    flicker_k: float | None = None
    flicker_af: float | None = None
    avt: float | None = None


def gate_noise(device, frequency, temp):
    """thermal and flicker gate noise of one device in V2/Hz, flicker_k in V2 um2 at FLICKER_AT"""
    gm, area, gamma, flicker_k, flicker_af = _values(gm=device.gm, area=device.area, gamma=device.gamma,
                                                     flicker_k=device.flicker_k, flicker_af=device.flicker_af)
    frequency = _positive("frequency", frequency)
    kelvin = _positive("absolute temperature", temp + 273.15)
    thermal = 4 * BOLTZMANN * kelvin * gamma / gm
    flicker = flicker_k / (area * FLICKER_AT) * (FLICKER_AT / frequency) ** flicker_af
    return thermal, flicker


def input_noise(pair, sink, mirror, frequency, temp):
    """input-referred density in V/rtHz of the pair, the sinks and the mirror sources, and its terms in V2/Hz"""
    gm1 = _positive("pair gm", pair.gm)
    terms = {}
    for name, device in (("pair", pair), ("sink", sink), ("mirror", mirror)):
        weight = (device.gm / gm1) ** 2
        thermal, flicker = gate_noise(device, frequency, temp)
        terms[f"{name} thermal"] = 2 * weight * thermal
        terms[f"{name} flicker"] = 2 * weight * flicker
    return math.sqrt(sum(terms.values())), terms


def offset_sigma(pair, sink, mirror):
    """offset sigma in V from the pair-difference coefficient avt in V um, and its terms in V2"""
    gm1 = _positive("pair gm", pair.gm)
    terms = {}
    for name, device in (("pair", pair), ("sink", sink), ("mirror", mirror)):
        avt = _positive(f"{name} avt", device.avt)
        area = _positive(f"{name} area", device.area)
        terms[name] = (device.gm / gm1) ** 2 * avt ** 2 / area
    return math.sqrt(sum(terms.values())), terms


def from_tables(tables, kind, corner, temp, l, gm_id, gm, w):
    """a Device at one bias, with its noise and mismatch figures from the characterisation tables"""
    noise = tables.noise(kind, corner, temp, l, gm_id)
    return Device(gm=gm, area=w * l, gamma=noise["gamma"], flicker_k=noise["flicker_k"],
                  flicker_af=noise["flicker_af"], avt=tables.mismatch(kind, l))


# worked example, section IV of the folded-cascode document
EXAMPLE = {"gm1": 2.4e-3, "gmn": 2.4e-3, "gmc": 2.4e-3, "ron": 17.5e3, "romon": 2.33e3, "romop": 4.53e3,
           "gmp": 2.0e-3, "gm2": 4.0e-3, "rop": 34e3, "c1": 113e-15, "cload": 5e-12}
EXAMPLE_FIGURES = {"gain_db": 79.2, "fp1": 100e3, "fp23": 1.35e9, "c1": 113e-15, "fun": 524.7e6}


def worked_example(values=None):
    """the document's example through the relations; Cc comes from its gm1/(2 pi Cc) = 524.7 MHz"""
    values = dict(EXAMPLE, **(values or {}))
    rocas_n = cascode_resistance(values["gmn"], values["ron"])
    rocas_p = cascode_resistance(values["gmp"], values["rop"])
    r1 = parallel(rocas_n, rocas_p)
    r2 = parallel(values["romon"], values["romop"])
    gain = dc_gain(values["gm1"], rocas_n, rocas_p, values["gmn"], values["gmp"], values["romon"], values["romop"])
    cc = values.get("cc") or values["gm1"] / (2 * math.pi * EXAMPLE_FIGURES["fun"])
    return {
        "rocas_n": rocas_n, "rocas_p": rocas_p, "r1": r1, "r2": r2, "cc": cc,
        "gain": gain, "gain_db": decibels(gain),
        "fun": unity_gain_frequency(values["gm1"], cc),
        "fp1": dominant_pole(values["gm2"], r1, r2, cc),
        "fp23": nondominant_pair(values["gm2"], values["gmc"], cc, values["c1"]),
        "fp23_loaded": nondominant_pair_loaded(values["gm2"], values["gmc"], values["c1"], values["cload"]),
    }


def example_lines():
    figures = worked_example()
    rows = [
        ("dc gain", f"{figures['gain_db']:.2f} dB", f"{EXAMPLE_FIGURES['gain_db']:.1f} dB"),
        ("fp1", f"{figures['fp1'] / 1e3:.1f} kHz", f"{EXAMPLE_FIGURES['fp1'] / 1e3:.0f} kHz"),
        ("fp2,3 without load", f"{figures['fp23'] / 1e9:.3f} GHz", f"{EXAMPLE_FIGURES['fp23'] / 1e9:.2f} GHz"),
        ("fp2,3 with 5 pF", f"{figures['fp23_loaded'] / 1e6:.1f} MHz", "not given"),
        ("C1", f"{EXAMPLE['c1'] * 1e15:.0f} fF (taken)", f"{EXAMPLE_FIGURES['c1'] * 1e15:.0f} fF"),
        ("Cc", f"{figures['cc'] * 1e15:.0f} fF (from the unity-gain frequency)", "not given"),
    ]
    width = max(len(row[0]) for row in rows)
    lines = [f"{'figure':<{width}}  {'relation':<44}  document"]
    lines += [f"{name:<{width}}  {ours:<44}  {theirs}" for name, ours, theirs in rows]
    return lines


def main(args=None):
    for line in example_lines():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
