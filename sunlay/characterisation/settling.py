"""Settling figures of a stepped waveform: settling time into a band around the final
value, overshoot, and the ratio of the last two ringing peaks.

The settle bench writes V_mid and irep with ngspice's wrdata, and this module reads them
with the standard library alone, so that signoff's post step can run it with any Python.
"""

import math

BAND = 0.01
# the settle bench's steps of vcm, s
STEP_AT = 400e-6
BACK_AT = 900e-6
STOP = 1.4e-3
# the stretch before a step over which the waveform must already be still, s
STILL = 50e-6
# share of each window, at its end, whose mean is taken as the final value
FINAL_SHARE = 0.1


class SettleError(ValueError):
    """A waveform file that is missing, garbled or shows no step."""


def read_wrdata(text, columns):
    """Time and the given number of signals from wrdata's text (time and value, pairs)."""
    times, signals = [], [[] for _ in range(columns)]
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns:
            raise SettleError(f"waveform line {number} has {len(words)} values, not {2 * columns}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SettleError(f"waveform line {number} is not numbers: {line.strip()!r}") from None
        if any(not math.isfinite(v) for v in values):
            raise SettleError(f"waveform line {number} holds a value that is no number")
        if any(values[2 * k] != values[0] for k in range(columns)):
            raise SettleError(f"waveform line {number}: the signals' times differ")
        if times and values[0] <= times[-1]:
            raise SettleError(f"waveform line {number}: time does not rise")
        times.append(values[0])
        for k in range(columns):
            signals[k].append(values[2 * k + 1])
    if len(times) < 10:
        raise SettleError(f"the waveform has {len(times)} points, too few to judge")
    return times, signals


def peaks(errors):
    """Extremes of the error between sign changes of its slope, as signed values."""
    found = []
    for k in range(1, len(errors) - 1):
        before, after = errors[k] - errors[k - 1], errors[k + 1] - errors[k]
        if before * after < 0 or (before != 0 and after == 0):
            found.append(errors[k])
    return found


def step(times, values, start, end, band=BAND):
    """Settling time (s), overshoot (%) and ratio of the last two ringing peaks of one
    step that starts at start and is judged until end."""
    before = [v for t, v in zip(times, values) if t < start]
    window = [(t, v) for t, v in zip(times, values) if start <= t <= end]
    if not before or len(window) < 10:
        raise SettleError(f"no waveform before {start * 1e6:.1f} us or too little after it")
    tail = [v for t, v in window if t >= end - FINAL_SHARE * (end - start)]
    final = sum(tail) / len(tail)
    size = final - before[-1]
    if abs(size) <= 1e-9 * max(abs(final), abs(before[-1])):
        raise SettleError(f"the step at {start * 1e6:.1f} us moves nothing")
    limit = band * abs(size)
    drift = max(abs(v - before[-1]) for t, v in zip(times, values) if start - STILL <= t < start)
    if drift > limit:
        raise SettleError(f"the waveform moves {drift / abs(size) * 100:.1f} % of the step in the "
                          f"{STILL * 1e6:.0f} us before the step at {start * 1e6:.1f} us")
    outside = [t for t, v in window if abs(v - final) > limit]
    settle = (outside[-1] - start) if outside else 0.0
    direction = 1 if size > 0 else -1
    overshoot = max(0.0, max((v - final) * direction for _, v in window)) / abs(size) * 100
    # ringing is judged only above the band, so that numerical noise makes no peak
    ringing = [p for p in peaks([v - final for _, v in window]) if abs(p) > limit]
    alternating = []
    for p in ringing:
        if alternating and (p > 0) == (alternating[-1] > 0):
            if abs(p) > abs(alternating[-1]):
                alternating[-1] = p
            continue
        alternating.append(p)
    ratio = abs(alternating[-1] / alternating[-2]) if len(alternating) >= 2 else 0.0
    return settle, overshoot, ratio


def figures(times, vmid, irep, step_at=STEP_AT, back_at=BACK_AT, stop=STOP):
    """The settle bench's figures, the worse of the two steps of each signal."""
    result = {}
    worst_overshoot, worst_ratio = 0.0, 0.0
    for name, values in (("vmid", vmid), ("irep", irep)):
        up = step(times, values, step_at, back_at)
        down = step(times, values, back_at, stop)
        result[f"settle_{name}_us"] = max(up[0], down[0]) * 1e6
        worst_overshoot = max(worst_overshoot, up[1], down[1])
        worst_ratio = max(worst_ratio, up[2], down[2])
    result["overshoot_pct"] = worst_overshoot
    result["peak_ratio"] = worst_ratio
    return result
