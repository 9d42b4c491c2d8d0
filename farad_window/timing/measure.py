"""Waveform measurements"""

import numpy as np

from .. import FlowError

LOW, MID, HIGH = 0.2, 0.5, 0.8    # slew and delay thresholds, share of vdd
SETTLED = 0.02                    # largest distance from the rail at a window's end, share of vdd


def crossing(time, wave, level, rising, start, stop, what):
    """Return the first time in [start, stop] at which wave crosses level in the given sense."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.size != wave.size:
        raise FlowError(f"{what}: waveform has {time.size} time points and {wave.size} values")
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size == 0:
        raise FlowError(f"{what}: no samples between {start:.4g} s and {stop:.4g} s")
    first = max(int(inside[0]) - 1, 0)
    last = int(inside[-1])
    before = wave[first:last] - level
    after = wave[first + 1:last + 1] - level
    if rising:
        hits = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        hits = np.nonzero((before > 0) & (after <= 0))[0]
    for hit in hits:
        k = first + int(hit)
        t = time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])
        if start <= t <= stop:
            return float(t)
    sense = "rising" if rising else "falling"
    raise FlowError(f"{what}: no {sense} crossing of {level:.4g} V "
                    f"between {start:.4g} s and {stop:.4g} s")


def edge(time, vin, vout, vdd, in_rising, out_rising, start, stop, what):
    """Measure one input edge: 50% delay and 20-80% output transition, in seconds."""
    t_in = crossing(time, vin, MID * vdd, in_rising, start, stop, f"{what}, input")
    t_out = crossing(time, vout, MID * vdd, out_rising, start, stop, f"{what}, output")
    first, second = (LOW, HIGH) if out_rising else (HIGH, LOW)
    t_first = crossing(time, vout, first * vdd, out_rising, start, stop, f"{what}, output")
    t_second = crossing(time, vout, second * vdd, out_rising, t_first, stop, f"{what}, output")
    end = np.interp(stop, time, vout)
    rail = vdd if out_rising else 0.0
    if abs(end - rail) > SETTLED * vdd:
        raise FlowError(f"{what}: output at {end:.3f} V, not settled to {rail:.2f} V "
                        f"by {stop:.4g} s")
    return t_out - t_in, t_second - t_first


def settle_time(time, vout, vdd, rising, start, stop, what):
    """Return how long after start the output comes within SETTLED of its rail for good."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 2:
        raise FlowError(f"{what}: fewer than two samples between {start:.4g} s and {stop:.4g} s")
    t = time[inside]
    v = vout[inside]
    rail = vdd if rising else 0.0
    band = SETTLED * vdd
    away = np.nonzero(np.abs(v - rail) > band)[0]
    if away.size and away[-1] == v.size - 1:
        raise FlowError(f"{what}: output at {v[-1]:.3f} V, not settled to {rail:.2f} V "
                        f"by {stop:.4g} s")
    if away.size == 0:
        raise FlowError(f"{what}: output stayed within {SETTLED:.0%} of {rail:.2f} V from {start:.4g} s to "
                        f"{stop:.4g} s, so it has no settle time")

    # Interpolate the entry into the band on the side the output came from
    k = int(away[-1])
    level = rail + band if v[k] > rail else rail - band
    entry = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return float(entry - start)


def charge(time, current, start, stop):
    """Integrate a source current over [start, stop], in coulombs."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise FlowError(f"no samples to integrate between {start:.4g} s and {stop:.4g} s")
    t = time[keep]
    i = current[keep]
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def pin_capacitance(time, current, vdd, rising, start, stop, what):
    """Return charge over swing for one input edge, from the driving source's current."""
    # ngspice's source current is positive into the + terminal, so charging the pin is negative
    swing = vdd if rising else -vdd
    value = -charge(time, current, start, stop) / swing
    if not value > 0:
        raise FlowError(f"{what}: pin charge has the wrong sign ({value:.4g} F)")
    return value
