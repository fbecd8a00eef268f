"""Loop waveform measurements"""

import numpy as np


class WaveError(ValueError):
    """A waveform that can't give the figure asked of it."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file into a time vector and one array a name.

    wrdata writes a time column before every vector. All vectors of one
    transient share the time axis, so the first column is kept and the others
    must equal it.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise WaveError(f"{path}: {table.shape[1]} columns for {len(names)} vectors")
    time = table[:, 0]
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a value is not a number")
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], time):
            raise WaveError(f"{path}: vector {names[column // 2]} has a time axis of its own")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    above = value > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    """Value at the given times, linearly interpolated."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveError("a sample time lies outside the run")
    return np.interp(at, time, value)


JOHNSON = {0b00000: 0, 0b00001: 1, 0b00011: 2, 0b00111: 3, 0b01111: 4,
           0b11111: 5, 0b11110: 6, 0b11100: 7, 0b11000: 8, 0b10000: 9}


def johnson_count(bits):
    """Count of a modulo-10 Johnson word given as (J4, J3, J2, J1, J0), or None if illegal."""
    word = 0
    for bit in bits:
        word = (word << 1) | int(bool(bit))
    return JOHNSON.get(word)


def launching_edges(ckv_rise, ckr_rise, min_delay):
    """The rising CKV edge that launched each CKR edge: the last one at least min_delay before it."""
    index = np.searchsorted(ckv_rise, np.asarray(ckr_rise) - min_delay, side="right") - 1
    if np.any(index < 0):
        raise WaveError("a CKR edge comes before any CKV edge that could launch it")
    return ckv_rise[index]


def count_errors(ckv_fall, launches, counts):
    """Captures whose count increment differs from the CKV falling edges between their launching edges.

    The counter moves on falling CKV edges, so the count captured at a CKR
    edge is the number of falling edges before the rising edge that launched
    it. counts[k] is the decoded capture (None for an illegal word, which
    counts as an error). The first capture has no predecessor, so it is only
    checked for legality.
    """
    if len(counts) != len(launches) or len(launches) < 2:
        raise WaveError("need at least two captures, each with its count")
    errors = int(counts[0] is None)
    for k in range(1, len(launches)):
        edges = np.count_nonzero((ckv_fall > launches[k - 1]) & (ckv_fall < launches[k]))
        if counts[k] is None or counts[k - 1] is None:
            errors += counts[k] is None
            continue
        errors += (counts[k] - counts[k - 1]) % 10 != edges % 10
    return errors


def dco_phase(ckv_rise, at):
    """DCO phase in cycles at each time, counted from the first rising edge."""
    at = np.asarray(at, dtype=float)
    if ckv_rise.size < 2 or at.min() < ckv_rise[0] or at.max() >= ckv_rise[-1]:
        raise WaveError("a phase time lies outside the CKV edges")
    index = np.searchsorted(ckv_rise, at, side="right") - 1
    return index + (at - ckv_rise[index]) / (ckv_rise[index + 1] - ckv_rise[index])


def phase_error(fref_rise, ckv_rise, fcw):
    """Reference phase less DCO phase at each FREF edge, in DCO cycles, less its first value."""
    theta = dco_phase(ckv_rise, fref_rise)
    error = fcw * np.arange(len(fref_rise)) - theta
    return error - error[0]


def mean_frequency(ckv_rise, start, stop):
    """Mean DCO frequency between two times, from the edges inside them."""
    inside = ckv_rise[(ckv_rise >= start) & (ckv_rise <= stop)]
    if inside.size < 3:
        raise WaveError("fewer than three CKV edges in the window")
    return (inside.size - 1) / (inside[-1] - inside[0])


def correction_sign(initial_error, f_before, f_after, error_before, error_after):
    """1 when the DCO's first correction works against the initial phase error.

    initial_error is the error that the loop starts from (positive: reference
    ahead of the DCO), f_before and f_after the DCO frequency before and after
    the first change of the tuning word, and error_before and error_after the
    waveform's phase error at the first sample and a few cycles later. A
    reference ahead needs a faster DCO, after which the error shrinks.
    """
    step = f_after - f_before
    change = error_after - error_before
    if initial_error == 0 or step == 0 or change == 0:
        raise WaveError("no initial phase error, frequency step or phase change to judge")
    return int(np.sign(step) == np.sign(initial_error) and np.sign(change) == -np.sign(initial_error))


def twos_complement(bits):
    """Signed integer from bits given MSB first."""
    value = 0
    for bit in bits:
        value = (value << 1) | int(bool(bit))
    if bits and bits[0]:
        value -= 1 << len(bits)
    return value


def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WaveError("no values for an rms")
    return float(np.sqrt(np.mean(values ** 2)))


def supply_power(time, current, voltage, start, stop):
    """Mean power in W that a supply delivers between two times.

    current is the source's branch current as ngspice writes it, positive into
    its positive terminal, so a source that delivers power carries a negative
    current. voltage is one value or one a time point.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if voltage.ndim == 0:
        voltage = np.full(time.shape, float(voltage))
    if current.shape != time.shape or voltage.shape != time.shape:
        raise WaveError("the supply current or voltage does not match the time axis")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise WaveError("the power window is empty or lies outside the run")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise WaveError("fewer than two points in the power window")
    if not (np.all(np.isfinite(current[window])) and np.all(np.isfinite(voltage[window]))):
        raise WaveError("a supply current or voltage is not a number")
    span = time[window]
    power = -np.trapezoid(current[window] * voltage[window], span) / (span[-1] - span[0])

    # A supply that takes power back points at a swapped current or a short to another source
    if not power > 0:
        raise WaveError(f"the supply delivers {power * 1e3:.3f} mW, not a positive power")
    return float(power)
