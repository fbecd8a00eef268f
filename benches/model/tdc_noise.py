"""TDC stage noise"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "loop"))
import loop  # noqa: E402
import loopwave as lw  # noqa: E402

HERE = Path(__file__).resolve().parent
BOLTZMANN = 1.380649e-23

# Edge run
EDGE_STEP = 0.25e-12
EDGE_STOP = 0.8e-9
EDGE_NODES = ["ts1", "ts2", "ts3", "tp1", "tp2", "tp3"]

# Held points from where the output has left its rail by 2 % of the supply to its mid-supply
# crossing, where the stage flop decides
POINTS = 8
DEPARTURE = 0.02
THRESHOLD = 0.5
SENSE_OHMS = 0.1
# White density at 1 GHz, above the devices' flicker corner, and the flicker excess at 1 MHz,
# taken down to 1 kHz, below which a model record holds no more than a drift
WHITE_HZ = 1e9
FLICKER_HZ = 1e6
FLICKER_LOWEST_HZ = 1e3

# For each stage type and line: the held input source, output hold and output node, the other
# line's input source and output hold with its input level as a share of the supply (the stop
# not yet launched, or the start already through), and the edge run's input and output nodes
CASES = {
    ("rise", "start"): ("vrs", "vrsh", "rs1", "vrp", "vrph", 1.0, "ts1", "ts2"),
    ("rise", "stop"): ("vrp", "vrph", "rp1", "vrs", "vrsh", 0.0, "tp1", "tp2"),
    ("fall", "start"): ("vfs", "vfsh", "fs1", "vfp", "vfph", 0.0, "ts2", "ts3"),
    ("fall", "stop"): ("vfp", "vfph", "fp1", "vfs", "vfsh", 1.0, "tp2", "tp3"),
}

# The start path (the replica's two inverting stages, the four-inverter delay chain, the mux
# buffer, the two delay inverters and the line head) and the stop path (the CKR slave's two
# stages, the mux buffer and the line head) are counted as gates at the worst stage's jitter.
# None of their gates is smaller than a start-line inverter, so this should err high.
START_PATH_GATES = 10
STOP_PATH_GATES = 4
LAST_CODE = 65


class TdcNoiseError(RuntimeError):
    pass


def say(text):
    print(f"tdc_noise: {text}", flush=True)


def edge_window(time, output, line_volts):
    """Moments from the output's departure from its first level to its mid-supply crossing."""
    start = output[0]
    rising = start < line_volts / 2
    departure = start + (1 if rising else -1) * DEPARTURE * line_volts
    left = lw.crossings(time, output, departure, rising=rising)
    crossed = lw.crossings(time, output, THRESHOLD * line_volts, rising=rising)
    if left.size == 0 or crossed.size == 0 or crossed[0] <= left[0]:
        raise TdcNoiseError("the edge run's stage output does not switch")
    return np.linspace(left[0], crossed[0], POINTS), rising


def slew_rate(time, output, moment):
    rate = abs(float(np.interp(moment, time, np.gradient(output, time))))
    if not rate > 0:
        raise TdcNoiseError("the edge has no slope at its crossing")
    return rate


def held_points(time, waves, line_volts):
    """Input and output levels of each held point, each case's slew rate at the crossing, and the
    moments of its points."""
    levels, rates, moments = {}, {}, {}
    for case, (*_, input_node, output_node) in CASES.items():
        window, _ = edge_window(time, waves[output_node], line_volts)
        levels[case] = [(float(np.interp(moment, time, waves[input_node])),
                         float(np.interp(moment, time, waves[output_node]))) for moment in window]
        rates[case] = slew_rate(time, waves[output_node], window[-1])
        moments[case] = window
    return levels, rates, moments


def point_control(levels, line_volts):
    """Control lines that hold each case's stage at its points and run .noise on its output,
    and read the stage's output current at the last point."""
    lines = []
    for (stage, line), (source, hold, output, other, other_hold, share, _, _) in CASES.items():
        lines += [f"alter {other} dc = {share * line_volts:.6f}", f"alter {other_hold} dc = {(1 - share) * line_volts:.6f}"]
        for index, (held_in, held_out) in enumerate(levels[stage, line]):
            lines += [f"alter {source} dc = {held_in:.6f}", f"alter {hold} dc = {held_out:.6f}",
                      f"noise v({output}) {source} lin 2 {FLICKER_HZ:g} {WHITE_HZ:g}", "setplot noise1",
                      "let low = onoise_spectrum[0]", "let high = onoise_spectrum[1]",
                      f'echo "held {stage} {line} {index} $&low $&high"', "destroy all"]
        lines += ["op", f"let current = {hold}#branch", f'echo "current {stage} {line} $&current"', "destroy all"]
    return "\n".join(lines)


def read_points(text):
    """Sense voltage densities of every held point, and each case's output current."""
    densities, currents = {}, {}
    for line in text.splitlines():
        held = re.fullmatch(r"\s*held (rise|fall) (start|stop) (\d+) (\S+) (\S+)\s*", line)
        current = re.fullmatch(r"\s*current (rise|fall) (start|stop) (\S+)\s*", line)
        try:
            if held:
                densities[held.group(1), held.group(2), int(held.group(3))] = (float(held.group(4)), float(held.group(5)))
            elif current:
                currents[current.group(1), current.group(2)] = abs(float(current.group(3)))
        except ValueError:
            raise TdcNoiseError(f"unreadable line {line.strip()!r}") from None
    for stage, line in CASES:
        missing = [index for index in range(POINTS) if (stage, line, index) not in densities]
        if missing or (stage, line) not in currents:
            raise TdcNoiseError(f"no noise or current for the {stage}-edge stage's {line} line")
    return densities, currents


def stage_jitter(white, flicker, moments, current, rate, temperature):
    """Delay jitter in seconds rms of one stage's edge.

    The output node starts the edge with kT/C of noise, and the short-circuit noise current of
    the held points charges it further until the crossing. The charge over the node's
    capacitance (current over slew rate) is a voltage, which the slew rate turns into time.
    white is the one-sided density in A^2/Hz at the moments given, and flicker the excess at
    FLICKER_HZ. The flicker current barely changes over one edge, so its amplitude adds over the
    window, over the band from FLICKER_LOWEST_HZ to the window's inverse.
    """
    white, flicker, moments = (np.asarray(values, dtype=float) for values in (white, flicker, moments))
    if not white.shape == flicker.shape == moments.shape or white.size < 2 or np.any(np.diff(moments) <= 0):
        raise TdcNoiseError("the held points do not pair up with rising moments")
    if (np.any(~np.isfinite(white)) or np.any(white <= 0) or np.any(~np.isfinite(flicker)) or np.any(flicker < 0)
            or not current > 0 or not rate > 0):
        raise TdcNoiseError("a noise density, current or slew rate is not positive")
    capacitance = current / rate
    window = moments[-1] - moments[0]
    white_charge = np.sum((white[1:] + white[:-1]) / 2 * np.diff(moments)) / 2
    amplitude = np.sqrt(flicker * FLICKER_HZ)
    flicker_charge = (np.sum((amplitude[1:] + amplitude[:-1]) / 2 * np.diff(moments)) ** 2
                      * math.log(1 / (2 * math.pi * FLICKER_LOWEST_HZ * window)))
    charge = BOLTZMANN * temperature * capacitance + float(white_charge + flicker_charge)
    return math.sqrt(charge) / capacitance / rate


def interval_jitter(stages, code):
    """Jitter in seconds rms of an interval that reads the given code: both lines' stages up to the
    code and the start and stop paths once, as a sum of variances. Stage 0 is the line heads
    alone, and stages 1, 3, 5 and so on are falling-edge stages."""
    if not 0 <= code <= LAST_CODE:
        raise TdcNoiseError(f"code {code} is outside the line")
    if set(stages) != set(CASES) or not all(value > 0 for value in stages.values()):
        raise TdcNoiseError("a stage jitter is missing or not positive")
    variance = 0.0
    for stage in range(1, code + 1):
        kind = "fall" if stage % 2 else "rise"
        variance += stages[kind, "start"] ** 2 + stages[kind, "stop"] ** 2
    variance += (START_PATH_GATES + STOP_PATH_GATES) * max(stages.values()) ** 2
    return math.sqrt(variance)


def header_temperature(path):
    found = re.findall(r"(?mi)^\s*\.temp\s+(\S+)", Path(path).read_text())
    if not found:
        raise TdcNoiseError(f"no .temp line in {path}")
    return float(found[-1]) + 273.15


def measure(env, folder, line_volts=None):
    """Delay jitter of each stage type and line, estimated from .noise at points of its edge.

    ngspice has no periodic noise analysis, so each stage is held with its input and output at
    points of an edge run, as the dco_noise bench holds the tank, and .noise gives the output's
    short-circuit noise current there. line_volts is the stages' supply, VDD unless the lines
    run from a rail of their own.
    """
    folder = Path(folder)
    temperature = header_temperature(env["SIGNOFF_HEADER"])
    line_volts = float(env["SIGNOFF_VDD"]) if line_volts is None else float(line_volts)
    common = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "LINE_VOLTS": f"{line_volts:.6f}"}

    # Run the edges, then hold each stage at points of its edge
    _, cpu = loop.ngspice(loop.fill(HERE / "tdc_noise_edges.sp", common | {
        "STEP": f"{EDGE_STEP:.3g}", "STOP": f"{EDGE_STOP:.3g}"}), folder, "tdc_noise_edges")
    time, waves = lw.read_wrdata(folder / "tdc_noise_edges.txt", EDGE_NODES)
    levels, rates, moments = held_points(time, waves, line_volts)
    text, used = loop.ngspice(loop.fill(HERE / "tdc_noise.sp", common | {
        "SENSE": SENSE_OHMS, "POINTS": point_control(levels, line_volts)}), folder, "tdc_noise")
    densities, currents = read_points(text)

    # Combine each case's points into a delay jitter
    stages = {}
    for stage, line in CASES:
        white = np.array([(densities[stage, line, index][1] / SENSE_OHMS) ** 2 for index in range(POINTS)])
        low = np.array([(densities[stage, line, index][0] / SENSE_OHMS) ** 2 for index in range(POINTS)])
        flicker = np.clip(low - white, 0, None)
        stages[stage, line] = stage_jitter(white, flicker, moments[stage, line], currents[stage, line], rates[stage, line],
                                           temperature)
        say(f"{stage}-edge stage, {line} line: {currents[stage, line] * 1e6:.1f} uA and {rates[stage, line] * 1e-9:.1f} mV/ps "
            f"at the crossing, {(moments[stage, line][-1] - moments[stage, line][0]) * 1e12:.1f} ps from departure, "
            f"noise at {FLICKER_HZ / 1e6:.0f} MHz {np.mean(low / white):.0f} times that at {WHITE_HZ / 1e9:.0f} GHz, "
            f"{stages[stage, line] * 1e12:.4f} ps rms")
    return stages, cpu + used
