"""Codes of the converter: reading DOUT at DONE, and the ideal transfer."""

import numpy as np

from .waveform import MeasurementError, falling_edges, rising_edges, sample

BITS = 10
MID_CODE = 1 << (BITS - 1)


def lsb(vref):
    """One LSB in volts: the full scale is +-vref differential."""
    return 2.0 * vref / (1 << BITS)


def ideal_code(vd, vref):
    """The specification's transfer: 512 at 0 V, one code a LSB, clipped at the ends."""
    code = np.rint(np.asarray(vd, dtype=float) / lsb(vref)) + MID_CODE
    return np.clip(code, 0, (1 << BITS) - 1).astype(int)


def read_codes(wave, vdd, done="v(done)", bits="v(dout{})"):
    """DOUT at every DONE pulse, read at the middle of the pulse.

    Returns the times of the DONE rising edges and the codes.  A bit that sits
    between the rails at the reading time, or a DONE pulse that never ends,
    is an error rather than a guess.
    """
    time = wave["time"]
    names = [bits.format(index) for index in range(BITS)]
    missing = [name for name in [done] + names if name not in wave]
    if missing:
        raise MeasurementError(f"missing waveforms: {', '.join(missing)}")

    rises = rising_edges(time, wave[done], vdd / 2)
    falls = falling_edges(time, wave[done], vdd / 2)
    starts, middles = [], []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            break
        starts.append(rise)
        middles.append(0.5 * (rise + later[0]))

    codes = np.zeros(len(middles), dtype=int)
    for index, name in enumerate(names):
        level = sample(time, wave[name], middles) / vdd if middles else np.array([])
        if np.any((level > 0.2) & (level < 0.8)):
            raise MeasurementError(f"{name} is between the rails when DONE is high")
        codes |= (level > 0.5).astype(int) << index
    return np.array(starts), codes


def sampled_inputs(wave, vdd, smpt="v(xadc.smpt)", inp="v(vinp_src)", inn="v(vinn_src)"):
    """Differential input at each sampling instant (SMPT falling)."""
    for name in (smpt, inp, inn):
        if name not in wave:
            raise MeasurementError(f"missing waveform {name}")
    time = wave["time"]
    instants = falling_edges(time, wave[smpt], vdd / 2)
    vd = sample(time, wave[inp], instants) - sample(time, wave[inn], instants)
    return instants, vd


def pair_conversions(instants, vd, done_times, codes, period):
    """Match each DONE to the sampling instant that started its conversion.

    A conversion ends 11 clock cycles after its sampling instant (half a cycle
    into cycle 0 to the start of cycle 11), so each DONE must find exactly one
    instant between 10 and 12 periods before it.
    """
    pairs = []
    for when, code in zip(done_times, codes):
        age = when - instants
        match = np.nonzero((age > 10 * period) & (age < 12 * period))[0]
        if match.size == 0:
            continue
        if match.size > 1:
            raise MeasurementError(f"DONE at {when:.4g} s matches {match.size} sampling instants")
        pairs.append((float(vd[match[0]]), int(code)))
    return pairs


def level_errors(pairs, vref):
    """Code errors in LSB after removing the offset of the 0 V conversion.

    pairs holds (differential input, code) in conversion order; the first pair
    with an input within half a LSB of 0 V sets the offset.
    """
    if not pairs:
        raise MeasurementError("no conversions to judge")
    vd = np.array([pair[0] for pair in pairs])
    codes = np.array([pair[1] for pair in pairs])
    zero = np.nonzero(np.abs(vd) < 0.5 * lsb(vref))[0]
    if zero.size == 0:
        raise MeasurementError("no conversion of 0 V to take the offset from")
    offset = codes[zero[0]] - MID_CODE
    return codes - offset - ideal_code(vd, vref)


def worst(values):
    """The error of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values")
    return float(values[np.argmax(np.abs(values))])
