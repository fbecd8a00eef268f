"""DCO supply pushing"""

import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "loop"))
import loop  # noqa: E402

HERE = Path(__file__).resolve().parent
DECK = HERE / "dco_pushing.sp"

# Mid band, about 3.58 GHz at tt
CODES = (16, 8, 32)
NOMINAL_GHZ = 3.58

RIPPLE_VOLTS = 0.02
RIPPLE_HZ = 10e6
STEPS_PER_CYCLE = 40
# The tank starts in a few nanoseconds from the preset, and one ripple period follows
START_SECONDS = 5e-9
RIPPLE_PERIODS = 1
MINIMUM_CYCLES = 300

# Supply of each part in each run: steady (vdd) or rippled (ripple)
STEADY = {"BIAS": "vdd", "CORE": "vdd", "RAIL": "vdd", "LOADS": "vdd"}
RUNS = {
    "dco_push_mhz_per_v": {"BIAS": "ripple", "CORE": "ripple", "RAIL": "ripple", "LOADS": "ripple"},
    "dco_core_push_mhz_per_v": {"BIAS": "ripple", "CORE": "ripple", "RAIL": "vdd", "LOADS": "vdd"},
    "dco_drivers_push_mhz_per_v": {"BIAS": "vdd", "CORE": "vdd", "RAIL": "ripple", "LOADS": "vdd"},
}


NAMES = {"dco_push_mhz_per_v": "total", "dco_core_push_mhz_per_v": "core", "dco_drivers_push_mhz_per_v": "drivers"}


class PushingError(RuntimeError):
    pass


def say(text):
    print(f"dco_pushing: {text}", flush=True)


def split_core(netlist):
    """dco_core with its quiet rail fed from a port of its own, so that a run can ripple the rail alone."""
    text = Path(netlist).read_text()
    match = re.search(r"(?ims)^\.subckt\s+dco_core\s+(.*?)^\.ends\b[^\n]*$", text)
    if not match:
        raise PushingError(f"no dco_core subcircuit in {netlist}")
    body = match.group(0)
    lines = body.splitlines()
    header = re.split(r"\s+", lines[0].strip())
    if header[2:4] != ["VDD", "VSS"]:
        raise PushingError(f"dco_core's ports begin {header[2:4]}, not VDD VSS")
    rails = [index for index, line in enumerate(lines) if re.match(r"(?i)^x\S*\s+VDD\s+VSS\s+\S+\s+dco_rail\b", line.strip())]
    if len(rails) != 1:
        raise PushingError(f"dco_core holds {len(rails)} dco_rail instances fed from VDD, not one")
    lines[0] = " ".join([".subckt", "dco_core_split", "VDD", "RAIL"] + header[3:])
    lines[rails[0]] = re.sub(r"(?i)^(\s*x\S*\s+)VDD\b", r"\1RAIL", lines[rails[0]])
    lines[-1] = ".ends dco_core_split"
    return "\n".join(lines) + "\n"


def rising_crossings(time, value):
    """Times at which value rises through zero, interpolated over the two samples each side."""
    index = np.flatnonzero((value[:-1] <= 0) & (value[1:] > 0))
    index = index[(index >= 1) & (index + 2 < len(value))]
    found = np.empty(len(index))
    for position, at in enumerate(index):
        window = slice(at - 1, at + 3)
        coefficients = np.polyfit(time[window] - time[at], value[window], 3)
        roots = np.roots(coefficients)
        span = time[at + 1] - time[at]
        real = [root.real for root in roots if abs(root.imag) < 1e-6 * span and -1e-3 * span <= root.real <= 1.001 * span]
        if not real:
            t0, t1, v0, v1 = time[at], time[at + 1], value[at], value[at + 1]
            found[position] = t0 - v0 * (t1 - t0) / (v1 - v0)
        else:
            found[position] = time[at] + min(real, key=lambda root: abs(root - span / 2))
    return found


def fit_modulation(edges, reference, frequency):
    """Fit the frequency modulation of a rippled run against the same run without ripple.

    Both runs start from the same state, so the slow settling of the bias and
    quiet-rail nodes is common to both and drops out of the difference. The
    phase difference at each reference edge is fitted by a constant, a
    frequency offset and the integral of a sine at the ripple frequency, which
    keeps the simulator's timing noise at the edges from being differentiated.
    Returns the frequency offset, the in-phase and quadrature amplitudes of the
    modulation (against sin and cos of the ripple) in hertz, and the rms phase
    residual in cycles.
    """
    edges, reference = np.asarray(edges, dtype=float), np.asarray(reference, dtype=float)
    count = min(len(edges), len(reference))
    if count < 16:
        raise PushingError(f"only {count} edges to fit")
    edges, reference = edges[:count], reference[:count]
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(edges) <= 0):
        raise PushingError("edges do not increase")
    span = reference[-1] - reference[0]
    if span * frequency < 0.99:
        raise PushingError(f"the edges span {span * frequency:.2f} ripple periods, less than one")
    if np.max(np.abs(edges - reference)) * frequency > 0.01:
        raise PushingError("the rippled run drifted from the reference by more than the fit can follow")
    mean = (count - 1) / span
    difference = -(edges - reference) * mean
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.ones(count), reference - reference.mean(),
                             -np.cos(omega * reference) / omega, np.sin(omega * reference) / omega])
    solution, *_ = np.linalg.lstsq(basis, difference, rcond=None)
    residual = difference - basis @ solution
    return {"offset_hz": solution[1], "in_phase_hz": solution[2], "quadrature_hz": solution[3],
            "residual_cycles": float(np.sqrt(np.mean(residual ** 2)))}


def pushing(fit, ripple_volts):
    """Pushing in MHz/V: the modulation's amplitude, signed by its component in phase with the ripple."""
    amplitude = np.hypot(fit["in_phase_hz"], fit["quadrature_hz"])
    return float(np.copysign(amplitude, fit["in_phase_hz"]) / ripple_volts / 1e6)


def code_levels():
    """Each bank input and whether it is high at the mid-band codes."""
    levels = []
    for prefix, value, width in (("cb", CODES[0], 5), ("ab", CODES[1], 4), ("tb", CODES[2], 6)):
        levels += [(f"{prefix}{index}", level) for index, level in zip(range(width - 1, -1, -1), loop.bits(value, width))]
    return levels


def deck(env, split, supplies, name):
    period = 1 / (NOMINAL_GHZ * 1e9)
    stop = START_SECONDS + RIPPLE_PERIODS / RIPPLE_HZ
    codes = "\n".join(f"v{node} {node} 0 {{vdd}}" if level else f"v{node} {node} 0 0" for node, level in code_levels())
    return loop.fill(DECK, {
        "HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "STDCELLS": loop.stdcells(), "SPLIT": split,
        "AMPLITUDE": RIPPLE_VOLTS, "FREQUENCY": f"{RIPPLE_HZ:.6g}", "CODES": codes,
        "STEP": f"{period / STEPS_PER_CYCLE:.4g}", "STOP": f"{stop:.4g}", "WAVES": f"{name}_swing.txt"} | supplies)


def edges_of(folder, name):
    """Rising zero crossings of the tank in one run's waveform."""
    try:
        time, value = np.loadtxt(folder / f"{name}_swing.txt", unpack=True, ndmin=2)
    except (OSError, ValueError) as error:
        raise PushingError(f"{name} run wrote no waveform: {error}") from None
    edges = rising_crossings(time, value)
    if np.count_nonzero(edges > START_SECONDS) < MINIMUM_CYCLES:
        raise PushingError(f"{name} run: only {np.count_nonzero(edges > START_SECONDS)} cycles after the start, so the DCO did not run")
    return edges


def measure(env, folder, split=False):
    """Pushing of the DCO at mid band with everything rippled, and with split also through the core
    and bias alone and through the drivers and quiet rail alone."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "dco_core_split.sp"
    try:
        netlist.write_text(split_core(env["SIGNOFF_NETLIST"]))
    except OSError as error:
        raise PushingError(f"can't read the netlist: {error}") from None

    # Run the steady reference and the rippled cases, one at a time
    chosen = [figure for figure in RUNS if split or figure == "dco_push_mhz_per_v"]
    cpu = 0.0
    for name, supplies in [("reference", STEADY)] + [(NAMES[figure], RUNS[figure]) for figure in chosen]:
        try:
            _, used = loop.ngspice(deck(env, netlist, supplies, name), folder, name)
        except loop.BenchError as error:
            raise PushingError(f"{name} run: {error}") from None
        cpu += used
        say(f"{name} run done, {used / 60:.2f} CPU-minutes")

    # Fit each rippled run against the reference, edge by edge after the start
    reference = edges_of(folder, "reference")
    keep = reference > START_SECONDS
    figures = {}
    for figure in chosen:
        name = NAMES[figure]
        edges = edges_of(folder, name)
        if len(edges) < len(reference):
            raise PushingError(f"{name} run has {len(edges)} edges against {len(reference)} in the reference")
        fit = fit_modulation(edges[:len(reference)][keep], reference[keep], RIPPLE_HZ)
        figures[figure] = pushing(fit, RIPPLE_VOLTS)
        say(f"{name}: {figures[figure]:.2f} MHz/V (in phase {fit['in_phase_hz'] / 1e3:.1f} kHz, quadrature "
            f"{fit['quadrature_hz'] / 1e3:.1f} kHz, offset {fit['offset_hz'] / 1e3:.1f} kHz, phase residual "
            f"{fit['residual_cycles'] * 1e3:.3f} mcycle rms over {np.count_nonzero(keep)} edges)")
    say(f"reference at {(np.count_nonzero(keep) - 1) / np.ptp(reference[keep]) / 1e9:.4f} GHz, cpu {cpu / 60:.2f} min")
    return figures


def spiceinit(corner):
    """The start-up file that signoff wrote for the run that holds this corner's folder."""
    for parent in corner.resolve().parents:
        if (parent / "spice" / ".spiceinit").is_file():
            return parent / "spice" / ".spiceinit"
    raise PushingError(f"no spice/.spiceinit above {corner}")


def bench():
    """The dco_push bench: the DCO's pushing alone at the corner, on the same decks as the model
    bench's, which takes this bench's runs of them when it comes to them later in the same sign-off
    run (shared_decks). Row dco_push, which the VBP decoupling fault must fail, reads it here, so
    that the fault reruns these two decks at each corner and not the whole model bench."""
    env = loop.environment()
    started = os.times().children_user
    figures = measure(env, Path(env["SIGNOFF_DIR"]) / "dco")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_min_decks = {(os.times().children_user - started) / 60:.2f}")


def main():
    if sys.argv[1:] == ["--bench"]:
        bench()
        return
    if len(sys.argv) != 3:
        sys.exit("usage: dco_pushing.py MODEL_CORNER_FOLDER OUTPUT_FOLDER, or dco_pushing.py --bench through signoff")
    corner, out = Path(sys.argv[1]), Path(sys.argv[2])
    header = corner / "header.spice"
    found = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", header.read_text()) if header.is_file() else None
    if not found or not (corner / "cells.spice").is_file():
        raise PushingError(f"{corner} holds no header.spice with .param vdd and cells.spice from a model bench run")
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(corner), out / ".spiceinit")
    env = {"SIGNOFF_HEADER": str(header.resolve()), "SIGNOFF_NETLIST": str((corner / "cells.spice").resolve()),
           "SIGNOFF_VDD": found.group(1)}
    say(f"split of the DCO's pushing at {corner}, runs in {out}")
    for name, value in measure(env, out, split=True).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (PushingError, loop.BenchError) as error:
        print(f"dco_pushing: error: {error}", file=sys.stderr)
        sys.exit(1)
