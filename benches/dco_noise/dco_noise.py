"""DCO phase noise estimate"""

import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "loop"))
import loop  # noqa: E402

HERE = Path(__file__).resolve().parent
BOLTZMANN = 1.380649e-23

# Set the band code nearest 3.6 GHz at tt and the row's offset
CODES = (16, 8, 32)
F_CARRIER = 3.6e9
OFFSET = 1e6

# Settle the start-up
# A tail with a large decoupling capacitor settles slowly, so raise STARTUP_NS if the amplitude
# check fails.
STARTUP_NS = 12.0
SETTLE_CYCLES = 10
SETTLE_TOLERANCE = 0.005

# Size and place the kicks
KICKS = 24
KICK_SPACING_CYCLES = 5
# 4 fC is about 0.2 % of a tank node's charge swing, and 8 fC gave the same ISF within 1 %
KICK_CHARGE = 4e-15
KICK_WIDTH_CYCLES = 0.02
COARSE_STEPS = 50
GRID_BEFORE_CYCLES = 0.25
GRID_AFTER_CYCLES = 1.0
FINE_STEPS = 200
MEASURE_CYCLES = 2
SETTLING_SHARE = 0.25

# Hold the tank at bias points
BIAS_POINTS = 16
SENSE_OHMS = 0.1


class NoiseError(RuntimeError):
    pass


def say(text):
    print(f"dco_noise: {text}", flush=True)


def code_resistors(suffix=""):
    """Band code inputs tied to VDD or ground through kit resistors."""
    lines = []
    for prefix, value, width in (("cb", CODES[0], 5), ("ab", CODES[1], 4), ("tb", CODES[2], 6)):
        for index, level in zip(range(width - 1, -1, -1), loop.bits(value, width)):
            node = f"{prefix}{index}{suffix}"
            lines.append(f"xr{node} {'high' if level else '0'} {node} 0 rppd w=0.5u l=2u")
    return "\n".join(lines)


def pwl(points):
    """A PWL list wrapped over continuation lines."""
    pairs = [f"{moment:.6e} {value:.6e}" for moment, value in points]
    return "\n+ ".join(" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6))


def header_temperature(path):
    found = re.findall(r"(?mi)^\s*\.temp\s+(\S+)", Path(path).read_text())
    if not found:
        raise NoiseError(f"no .temp line in {path}")
    return float(found[-1])


def si_value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise NoiseError(f"unreadable value {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def coil_values(path):
    """Inductance and series resistance of the coil subcircuit in a netlist."""
    found = re.search(r"(?ims)^\s*\.subckt\s+coil\b(.*?)^\s*\.ends", Path(path).read_text())
    if not found:
        raise NoiseError(f"no coil subcircuit in {path}")
    inductance = resistance = 0.0
    for line in found.group(1).splitlines():
        fields = line.split("$")[0].split()
        if len(fields) >= 4 and fields[0][0].lower() == "l":
            inductance += si_value(fields[3])
        elif len(fields) >= 4 and fields[0][0].lower() == "r":
            resistance += si_value(fields[3])
    if inductance <= 0 or resistance <= 0:
        raise NoiseError(f"the coil in {path} has no series inductor and resistor")
    return inductance, resistance


def read_waves(path, count):
    """Time and the listed columns of a wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"unreadable waveform file {path}: {error}") from None
    if data.shape[1] != 2 * count or len(data) < 10:
        raise NoiseError(f"{Path(path).name} has {data.shape[1]} columns and {len(data)} rows")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def crossings(t, x, rising=True):
    """Times at which x crosses zero in one direction, from a cubic through the four nearest points.

    A straight line between two points of a sine at 50 points a cycle moves the crossing by
    about 0.3 % of a small phase shift, so the cubic is used wherever there are points around.
    """
    sign = np.sign(x)
    if rising:
        index = np.where((sign[:-1] < 0) & (sign[1:] >= 0))[0]
    else:
        index = np.where((sign[:-1] > 0) & (sign[1:] <= 0))[0]
    linear = t[index] - x[index] * (t[index + 1] - t[index]) / (x[index + 1] - x[index])
    found = linear.copy()
    for place, (start, guess) in enumerate(zip(index, linear)):
        if start < 1 or start + 2 >= len(t):
            continue
        span = slice(start - 1, start + 3)
        scale = t[start + 1] - t[start]
        coefficients = np.polyfit((t[span] - t[start]) / scale, x[span], 3)
        roots = np.roots(coefficients)
        roots = roots[np.isreal(roots)].real
        roots = roots[(roots >= 0) & (roots <= 1)]
        if len(roots):
            found[place] = t[start] + scale * roots[np.argmin(np.abs(t[start] + scale * roots - guess))]
    return found


def cycle_amplitudes(t, x, rises):
    """Peak-to-peak swing of each whole cycle between rising crossings, halved."""
    swings = []
    for start, stop in zip(rises[:-1], rises[1:]):
        window = x[(t >= start) & (t < stop)]
        swings.append((window.max() - window.min()) / 2)
    return np.array(swings)


def check_settled(t, x, before, cycles=SETTLE_CYCLES, tolerance=SETTLE_TOLERANCE):
    """Amplitude and period of the last cycles before a time, failing if the swing still moves."""
    rises = crossings(t, x)
    rises = rises[rises < before]
    if len(rises) < cycles + 2:
        raise NoiseError(f"only {len(rises)} cycles before {before * 1e9:.2f} ns; the DCO did not start")
    amplitudes = cycle_amplitudes(t, x, rises[-cycles - 1:])
    drift = (amplitudes.max() - amplitudes.min()) / amplitudes.mean()
    if drift > tolerance:
        raise NoiseError(f"the amplitude still moves by {drift * 100:.2f} % over the last {cycles} cycles before "
                         f"{before * 1e9:.2f} ns (limit {tolerance * 100:.1f} %); raise STARTUP_NS")
    return float(amplitudes.mean()), float(np.mean(np.diff(rises[-cycles - 1:])))


def kick_times(start, period, count=KICKS, spacing=KICK_SPACING_CYCLES):
    """Kick instants that step through the cycle by 1/count from one kick to the next."""
    return start + np.arange(count) * (spacing + 1.0 / count) * period


def kick_source(times, charge, width):
    """PWL points of triangular current pulses, each carrying the given charge."""
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for moment in times:
        points += [(moment - width / 2, 0.0), (moment, peak), (moment + width / 2, 0.0)]
    return points


def grid_source(times, period):
    """PWL points of a zero source with a breakpoint every COARSE_STEPS-th of a cycle near each kick."""
    points = [(0.0, 0.0)]
    spacing = period / COARSE_STEPS
    for moment in times:
        first = moment - GRID_BEFORE_CYCLES * period
        count = int(round((GRID_BEFORE_CYCLES + GRID_AFTER_CYCLES) * COARSE_STEPS))
        points += [(first + index * spacing, 0.0) for index in range(count + 1)]
    return points


def phase_of(moments, rises, period):
    """Phase in radians of each moment after the last rising crossing before it."""
    index = np.searchsorted(rises, moments) - 1
    if np.any(index < 0):
        raise NoiseError("a kick comes before the first rising crossing")
    return 2 * np.pi * ((moments - rises[index]) / period % 1.0)


def phase_steps(t, reference, kicked, times, period, measure=MEASURE_CYCLES):
    """Phase that each kick leaves, from the zero crossings of both copies just before the next kick.

    The kicked copy's crossings are paired with the reference's nearest ones, and the phase
    difference is averaged over the last measure cycles of each window, rising and falling
    crossings alike. Returns the steps in radians and the largest movement of the phase inside
    a measuring window.
    """
    if len(times) < 2:
        raise NoiseError("at least two kicks are needed")
    ends = list(times) + [times[-1] + (times[1] - times[0])]
    if ends[-1] > t[-1]:
        raise NoiseError("the run ends before the last kick's window")
    found = []
    movement = 0.0
    reference_edges = np.sort(np.concatenate([crossings(t, reference), crossings(t, reference, rising=False)]))
    kicked_edges = np.sort(np.concatenate([crossings(t, kicked), crossings(t, kicked, rising=False)]))
    for end in ends:
        chosen = reference_edges[(reference_edges < end - 0.3 * period) & (reference_edges > end - (measure + 0.3) * period)]
        if len(chosen) < 2:
            raise NoiseError(f"no crossings to measure before {end * 1e9:.3f} ns")
        paired = np.array([kicked_edges[np.argmin(np.abs(kicked_edges - edge))] for edge in chosen])
        if np.any(np.abs(paired - chosen) > period / 4):
            raise NoiseError(f"the kicked copy lost its pairing with the reference before {end * 1e9:.3f} ns")
        phases = 2 * np.pi * (chosen - paired) / period
        movement = max(movement, float(phases.max() - phases.min()))
        found.append(float(phases.mean()))
    return np.diff(found), movement


def periodic_interpolate(angles, values, at):
    """Linear interpolation of samples of a 2 pi periodic function."""
    order = np.argsort(angles)
    angles, values = np.asarray(angles)[order], np.asarray(values)[order]
    extended = np.concatenate([angles - 2 * np.pi, angles, angles + 2 * np.pi])
    return np.interp(np.asarray(at) % (2 * np.pi), extended, np.tile(values, 3))


def ltv_density(sensitivity_p, sensitivity_n, density_p, density_n, density_difference):
    """Cycle average of the phase-rate density from two correlated node currents.

    The sensitivities are radians of phase per coulomb injected into each node, sampled at the
    bias points, and the densities are one-sided in A^2/Hz: each node's short-circuit current and
    the density of their difference, from which the correlation follows.
    """
    correlation = (np.asarray(density_p) + np.asarray(density_n) - np.asarray(density_difference)) / 2
    rate = (np.asarray(sensitivity_p) ** 2 * density_p + np.asarray(sensitivity_n) ** 2 * density_n
            + 2 * np.asarray(sensitivity_p) * np.asarray(sensitivity_n) * correlation)
    return float(np.mean(rate))


def ssb_dbc(rate_density, offset):
    """Single-sideband phase noise in dBc/Hz from a one-sided phase-rate density in rad^2/s^2/Hz.

    The one-sided phase density is the rate density over (2 pi offset)^2, and the single sideband
    holds half of it.
    """
    if not rate_density > 0:
        raise NoiseError(f"the phase-rate density is {rate_density}, not positive")
    return 10 * math.log10(rate_density / (2 * (2 * math.pi * offset) ** 2))


def leeson_dbc(noise_factor, temperature, power, quality, carrier, offset):
    """Leeson's expression without the flicker corner."""
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * temperature / power
                           * (1 + (carrier / (2 * quality * offset)) ** 2))


def read_densities(text, points):
    """Sense voltage densities of every bias point for the three outputs, at the two frequencies."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*density (\d+) (p|n|d) (\S+) (\S+)\s*", line)
        if match:
            try:
                found[int(match.group(1)), match.group(2)] = (float(match.group(3)), float(match.group(4)))
            except ValueError:
                raise NoiseError(f"unreadable density line {line.strip()!r}") from None
    missing = [(point, output) for point in range(points) for output in "pnd" if (point, output) not in found]
    if missing:
        raise NoiseError(f"no noise density for bias point {missing[0][0]} output {missing[0][1]}")
    return found


def bias_point_control(levels, carrier):
    """Control lines that hold the tank at each bias point and run .noise on three outputs."""
    lines = []
    for index, (high, low) in enumerate(levels):
        lines += [f"alter vholdp dc = {high:.6f}", f"alter vholdn dc = {low:.6f}"]
        for output, probe in (("p", "v(tp)"), ("n", "v(tn)"), ("d", "v(tp,tn)")):
            lines += [f"noise {probe} vholdp lin 2 {OFFSET:.6g} {carrier:.6g}", "setplot noise1",
                      "let low = onoise_spectrum[0]", "let high = onoise_spectrum[1]",
                      f'echo "density {index} {output} $&low $&high"', "destroy all"]
    return "\n".join(lines)


def estimate(env, folder, startup_ns=STARTUP_NS):
    """Phase noise at 1 MHz from 3.6 GHz by the ISF and .noise, with Leeson's expression beside it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    temperature = header_temperature(env["SIGNOFF_HEADER"]) + 273.15
    inductance, resistance = coil_values(env["SIGNOFF_NETLIST"])
    common = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"]}
    cpu = 0.0

    # Start up once for the period
    say(f"start-up run, {startup_ns:.1f} ns at the band code {CODES}")
    guess = 1 / F_CARRIER
    startup = startup_ns * 1e-9
    deck = loop.fill(HERE / "startup.sp", common | {
        "CODES": code_resistors(), "STEP": f"{guess / COARSE_STEPS:.4g}", "STOP": f"{startup:.4g}"})
    _, used = loop.ngspice(deck, folder, "startup")
    cpu += used
    t, (tp, tn) = read_waves(folder / "startup_waves.txt", 2)
    amplitude, period = check_settled(t, tp - tn, startup)
    say(f"settled at {amplitude:.4f} V differential peak, {1e-9 / period:.4f} GHz")

    # Kick one copy and keep the other as the reference
    times = kick_times(startup, period)
    width = KICK_WIDTH_CYCLES * period
    stop = times[-1] + (KICK_SPACING_CYCLES + 1) * period
    say(f"kick run, {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC every {KICK_SPACING_CYCLES} cycles, {stop * 1e9:.1f} ns")
    deck = loop.fill(HERE / "kicks.sp", common | {
        "CODES_A": code_resistors("_a"), "CODES_B": code_resistors("_b"),
        "KICKS": pwl(kick_source(times, KICK_CHARGE, width)), "GRID": pwl(grid_source(times, period)),
        "STEP": f"{period / COARSE_STEPS:.4g}", "STOP": f"{stop:.4g}"})
    _, used = loop.ngspice(deck, folder, "kicks")
    cpu += used
    t, (tp_a, tn_a, tp_b, tn_b) = read_waves(folder / "kicks_waves.txt", 4)
    reference, kicked = tp_a - tn_a, tp_b - tn_b
    amplitude, period = check_settled(t, reference, times[0])
    check_settled(t, reference, t[-1])
    steps = grid_density(t, times, period)
    say(f"reference at {amplitude:.4f} V, {1e-9 / period:.4f} GHz; at least {steps:.0f} steps a cycle around each kick")
    if steps < FINE_STEPS:
        raise NoiseError(f"only {steps:.0f} time steps a cycle around a kick, under {FINE_STEPS}")
    rises = crossings(t, reference)
    angles = phase_of(times, rises, period)
    shifts, movement = phase_steps(t, reference, kicked, times, period)
    sensitivity = shifts / KICK_CHARGE
    if movement > SETTLING_SHARE * np.sqrt(np.mean(shifts ** 2)):
        raise NoiseError(f"the phase still moves by {movement * 1e3:.4f} mrad in a measuring window, over "
                         f"{SETTLING_SHARE * 100:.0f} % of the rms step; raise KICK_SPACING_CYCLES")
    say(f"phase steps {shifts.min() * 1e3:.3f} to {shifts.max() * 1e3:.3f} mrad, settling within {movement * 1e3:.4f} mrad")
    write_table(folder / "isf.csv", "phase_rad,phase_step_rad,sensitivity_rad_per_c", angles, shifts, sensitivity)

    # Hold the tank at bias points over one cycle of the reference
    last = rises[rises < t[-1] - period][-1]
    bias_angles = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    moments = last + bias_angles / (2 * np.pi) * period
    levels = list(zip(np.interp(moments, t, tp_a), np.interp(moments, t, tn_a)))
    say(f".noise at {BIAS_POINTS} bias points, at {OFFSET / 1e6:.0f} MHz and {1e-9 / period:.3f} GHz")
    deck = loop.fill(HERE / "bias_points.sp", common | {
        "CODES": code_resistors(), "SENSE": SENSE_OHMS, "POINTS": bias_point_control(levels, 1 / period)})
    text, used = loop.ngspice(deck, folder, "bias_points")
    cpu += used
    found = read_densities(text, BIAS_POINTS)
    density = {output: np.array([[found[point, output][column] / SENSE_OHMS for point in range(BIAS_POINTS)]
                                 for column in (0, 1)]) ** 2 for output in "pnd"}

    # Combine the white part at the carrier with the ISF, TN's being TP's half a cycle on
    sensitivity_p = periodic_interpolate(angles, sensitivity, bias_angles)
    sensitivity_n = periodic_interpolate(angles, sensitivity, bias_angles + np.pi)
    white = ltv_density(sensitivity_p, sensitivity_n, density["p"][1], density["n"][1], density["d"][1])
    write_table(folder / "bias_points.csv", "phase_rad,tp_v,tn_v,sensitivity_tp,sensitivity_tn,"
                "tp_a2_hz,tn_a2_hz,difference_a2_hz,tp_low_a2_hz,tn_low_a2_hz,difference_low_a2_hz",
                bias_angles, *zip(*levels), sensitivity_p, sensitivity_n, density["p"][1], density["n"][1],
                density["d"][1], density["p"][0], density["n"][0], density["d"][0])

    # Add the low-frequency common-mode excess through the ISF's mean
    # The excess is taken as one source that is coherent over the cycle, as the tail current's noise
    # is, so its amplitudes add over the bias points.
    common_sensitivity = (sensitivity_p + sensitivity_n) / 2
    total_low = 2 * density["p"][0] + 2 * density["n"][0] - density["d"][0]
    total_high = 2 * density["p"][1] + 2 * density["n"][1] - density["d"][1]
    excess = np.clip(total_low - total_high, 0, None)
    upconverted = float(np.mean(common_sensitivity * np.sqrt(excess))) ** 2
    scale = 20 * math.log10(F_CARRIER * period)
    pn_white = ssb_dbc(white, OFFSET) + scale
    pn = ssb_dbc(white + upconverted, OFFSET) + scale
    pn_low = ssb_dbc(upconverted, OFFSET) + scale if upconverted > 0 else None

    # Put Leeson's expression beside it
    omega = 2 * np.pi / period
    quality = omega * inductance / resistance
    parallel = quality * omega * inductance
    power = amplitude ** 2 / (2 * parallel)
    differential = float(np.mean(density["d"][1])) / 4
    noise_factor = differential / (4 * BOLTZMANN * temperature / parallel)
    leeson = leeson_dbc(noise_factor, temperature, power, quality, F_CARRIER, OFFSET)
    capacitance = 1 / (omega ** 2 * inductance)
    gamma_rms = float(np.sqrt(np.mean((sensitivity_p - sensitivity_n) ** 2))) * capacitance * amplitude
    return {"pn_1m_dbc": pn, "leeson_1m_dbc": leeson, "pn_white_1m_dbc": pn_white, "pn_low_frequency_1m_dbc": pn_low,
            "f_osc_ghz": 1e-9 / period, "amplitude_v": amplitude, "tank_q": quality, "signal_power_mw": power * 1e3,
            "noise_factor": noise_factor, "isf_rms": gamma_rms, "kick_settling_mrad": movement * 1e3,
            "steps_per_cycle": steps, "cpu_min": cpu / 60}


def grid_density(t, times, period):
    """Fewest time steps a cycle in the fine window of any kick."""
    fewest = math.inf
    for moment in times:
        inside = np.count_nonzero((t >= moment - GRID_BEFORE_CYCLES * period) & (t < moment + GRID_AFTER_CYCLES * period))
        fewest = min(fewest, inside / (GRID_BEFORE_CYCLES + GRID_AFTER_CYCLES))
    return fewest


def write_table(path, header, *columns):
    np.savetxt(path, np.column_stack(columns), delimiter=",", header=header, comments="", fmt="%.6e")


def main():
    started = time.time()
    env = loop.environment()
    folder = Path(env["SIGNOFF_DIR"])
    say(f"corner {env['SIGNOFF_CORNER']}, vdd {env['SIGNOFF_VDD']} V, run folder {folder}")
    figures = estimate(env, folder)
    say("an estimate: ISF from charge kicks in a transient and device noise from .noise at bias points, "
        "since ngspice has no periodic noise analysis")
    say(f"Leeson with Q {figures['tank_q']:.2f} (the coil's own), signal power {figures['signal_power_mw']:.3f} mW "
        f"(swing over the coil's parallel resistance) and noise factor {figures['noise_factor']:.2f} "
        "(differential noise over the coil's own)")
    if figures["pn_low_frequency_1m_dbc"] is None:
        say("no common-mode noise above the white level at the offset, so nothing is added through the ISF's mean")
    for name in ("pn_1m_dbc", "leeson_1m_dbc", "pn_white_1m_dbc", "pn_low_frequency_1m_dbc", "f_osc_ghz",
                 "amplitude_v", "tank_q", "signal_power_mw", "noise_factor", "isf_rms", "kick_settling_mrad",
                 "steps_per_cycle"):
        if figures[name] is not None:
            print(f"{name} = {figures[name]:.4f}")
    print(f"cpu_min = {figures['cpu_min']:.2f}")
    say(f"done in {(time.time() - started) / 60:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, loop.BenchError) as error:
        print(f"dco_noise: error: {error}", file=sys.stderr)
        sys.exit(1)
