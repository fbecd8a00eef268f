"""DCO start after EN"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "loop"))
import loop  # noqa: E402

HERE = Path(__file__).resolve().parent

# Start deck, long enough for the bias without its boost
EN_TIME = 10e-9
EN_RISE = 0.1e-9
STEP = 2e-9
STOP = 16e-6
SETTLED_WINDOW = 1e-6
SETTLED_V = 0.1e-3

# VBP raised in the point decks, the largest cutting the tail current by about a fifth. The DCO is
# counted as running once VBP is within the largest shift of its settled level.
SHIFTS_V = [0.002, 0.004, 0.008, 0.016, 0.032]

# Settled within a quarter of an acquisition code, and the model's curve within 2 ppm of the measured one
TOLERANCE_HZ = 1e6
CURVE_PPM = 2.0


class StartError(RuntimeError):
    pass


def frequencies_at(shortfalls, shifts, frequencies):
    """Frequency at each rise of VBP over its settled level, linear between the point decks, NaN
    beyond the largest shift, and extended by the first segment below zero as far as the first shift."""
    shifts = np.concatenate(([0.0], np.asarray(shifts, float)))
    frequencies = np.asarray(frequencies, float)
    if len(frequencies) != len(shifts):
        raise StartError(f"{len(frequencies)} frequencies for {len(shifts)} VBP levels")
    if np.any(np.diff(shifts) <= 0):
        raise StartError("the VBP shifts do not rise")
    shortfalls = np.asarray(shortfalls, float)
    if np.any(shortfalls < -shifts[1]):
        raise StartError(f"VBP falls {-shortfalls.min() * 1e3:.2f} mV below its settled level, outside the point decks")
    found = np.interp(shortfalls, shifts, frequencies)
    below = shortfalls < 0
    slope = (frequencies[1] - frequencies[0]) / shifts[1]
    found[below] = frequencies[0] + slope * shortfalls[below]
    found[shortfalls > shifts[-1]] = np.nan
    return found


def simplified(times, values, tolerance):
    """Indices of the points that keep a piecewise-linear curve within tolerance of every sample."""
    keep = {0, len(times) - 1}
    spans = [(0, len(times) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = np.interp(times[inner], [times[first], times[last]], [values[first], values[last]])
        worst = int(np.argmax(np.abs(values[inner] - line)))
        if abs(values[inner][worst] - line[worst]) > tolerance:
            middle = int(inner[worst])
            keep.add(middle)
            spans += [(first, middle), (middle, last)]
    return sorted(keep)


def start_curve(times, vbp, shifts, frequencies, tolerance_hz=TOLERANCE_HZ, curve_ppm=CURVE_PPM):
    """Start, settling time and the model's start curve from VBP after EN and the point decks'
    frequencies (the first at the settled VBP)."""
    times, vbp = np.asarray(times, float), np.asarray(vbp, float)
    window = times >= times[-1] - SETTLED_WINDOW
    drift = np.ptp(vbp[window])
    if drift > SETTLED_V:
        raise StartError(f"VBP moves by {drift * 1e3:.2f} mV over the deck's last {SETTLED_WINDOW * 1e6:.0f} us, "
                         "so its settled level is not known")
    found = frequencies_at(vbp - vbp[-1], shifts, frequencies)
    settled = frequencies[0]

    # Start where the DCO runs from then on, and settle where it stays within the tolerance
    stopped = np.flatnonzero(np.isnan(found))
    first = stopped[-1] + 1 if len(stopped) else 0
    outside = np.flatnonzero(np.isnan(found) | (np.abs(found - settled) > tolerance_hz))
    settle = times[outside[-1] + 1] if len(outside) else times[0]

    ppm = (found[first:] / settled - 1) * 1e6
    kept = simplified(times[first:], ppm, curve_ppm)
    return {"start_s": times[first], "settle_s": settle,
            "curve": [(times[first + k], ppm[k]) for k in kept]}


def measure(env, folder, point, codes, settled_ghz):
    """Start the bias and the DCO's tail from EN, and map VBP to the DCO's frequency through point
    decks at raised VBP; point(codes, shift) runs one and returns its frequency in GHz and its CPU."""
    deck = loop.fill(HERE / "startup.sp", {
        "HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "STDCELLS": loop.stdcells(),
        "EN_TIME": f"{EN_TIME:.4g}", "EN_DONE": f"{EN_TIME + EN_RISE:.4g}", "STEP": f"{STEP:.4g}", "STOP": f"{STOP:.4g}",
        "CODES": loop.code_sources(*codes)})
    folder.mkdir(parents=True, exist_ok=True)
    waves = folder / "startup_vbp.txt"
    waves.unlink(missing_ok=True)
    _, cpu = loop.ngspice(deck, folder, "startup")
    try:
        data = np.loadtxt(waves, ndmin=2)
    except (OSError, ValueError) as error:
        raise StartError(f"the start deck wrote no VBP wave: {error}") from None
    if data.shape[1] < 2 or data[-1, 0] < STOP * 0.99:
        raise StartError("the start deck's VBP wave is cut short")

    frequencies = [settled_ghz * 1e9]
    for shift in SHIFTS_V:
        found, used = point(codes, shift)
        cpu += used
        frequencies.append(found * 1e9)
        print(f"model: DCO with VBP {shift * 1e3:.0f} mV above its settled level: {found:.5f} GHz "
              f"({(found / settled_ghz - 1) * 1e6:+.0f} ppm)", flush=True)
    if any(not np.isfinite(value) or abs(value / frequencies[0] - 1) > 0.1 for value in frequencies):
        raise StartError("a point deck's frequency is not within 10 % of the settled one")

    curve = start_curve(data[:, 0] - EN_TIME, data[:, 1], SHIFTS_V, frequencies)
    return curve, cpu
