"""Crevo model bench"""

import importlib.util
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "loop"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import startup  # noqa: E402
import tdc_pairs  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
MODEL_BUILD = ROOT / "build" / "model"
FIGURES = ["rj_ps", "bw_khz", "pm_deg", "dj_pp_ps", "lock_time_us", "ref_spur_dbc"]

# Band ends for the band table, and three points near mid band for the fine banks' gains
DCO_POINTS = [(0, 0, 0), (31, 15, 63), (16, 8, 16), (16, 8, 48), (16, 12, 16)]
# Rise 50 comes before 60 periods of FCW 30.1 down to about 3.2 GHz, below the lowest band point
DCO_RUN_CYCLES = 60
DCO_FIRST, DCO_LAST = 30, 50
# The start is measured at one of the band points
START_CODES = (16, 8, 16)

# Blocks measured by other benches' functions, each with the figures that the model needs from it
PUSHING = HERE / "pushing.py"
DCO_NOISE = ROOT / "benches" / "dco_noise" / "dco_noise.py"
TDC_NOISE = HERE / "tdc_noise.py"
PUSHING_FIGURES = ["dco_push_mhz_per_v", "ref_buffer_push_ps_per_v", "ckv_buffer_push_ps_per_v", "divider_push_ps_per_v",
                   "lo_buffer_push_ps_per_v", "tdc_interval_push_ps_per_v", "tdc_interval_push_lag_deg",
                   "tdc_step_push_pct_per_v", "tdc_step_push_lag_deg", "retime_delay_ps"]
NOISE_FIGURES = ["pn_1m_dbc"]

# The TDC noise is taken at the longest interval of a locked loop, two DCO periods at the lowest
# FCW that crevo_chip runs
LOWEST_FCW = 29.35


class ModelError(RuntimeError):
    pass


def say(text):
    print(f"model: {text}", flush=True)


def load_module(path):
    """A block measurement of another bench, which must be there."""
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    if not path.is_file():
        raise ModelError(f"{shown} is missing, so the figures that it measures are not known")
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise ModelError(f"{shown} does not load: {error}") from None
    return module


def dco_point(env, folder, codes, shift=0.0):
    """Frequency in GHz of the DCO with its loop loads at one code, VBP raised by shift volts."""
    period = 1 / (loop.FCW * loop.F_REF)
    deck = loop.fill(loop.HERE / "dco_point.sp", {
        "HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "STDCELLS": loop.stdcells(),
        "CODES": loop.code_sources(*codes),
        "STEP": f"{period / loop.STEPS_PER_DCO_CYCLE:.4g}", "STOP": f"{DCO_RUN_CYCLES * period:.4g}",
        "FIRST": DCO_FIRST, "LAST": DCO_LAST, "VBP_SHIFT": f"{shift:.4g}"})
    name = "dco_cb{}_ab{}_tb{}".format(*codes) + (f"_vbp{shift * 1e3:.0f}mv" if shift else "")
    text, used = loop.ngspice(deck, folder, name)
    return loop.figure(text, "f_ghz"), used


def dco_points(env, folder):
    """Frequency of the DCO with its loop loads at each listed code, one deck at a time."""
    found, cpu = {}, 0.0
    for codes in DCO_POINTS:
        found[codes], used = dco_point(env, folder, codes)
        cpu += used
        say("DCO at coarse {} acquisition {} tracking {}: {:.4f} GHz".format(*codes, found[codes]))
    return found, cpu


def dco_start(env, folder, points):
    """The DCO's start after EN, from the start deck and point decks at raised VBP."""
    try:
        start, cpu = startup.measure(env, folder, lambda codes, shift: dco_point(env, folder, codes, shift),
                                     START_CODES, points[START_CODES])
    except startup.StartError as error:
        raise ModelError(f"DCO start: {error}") from None
    say(f"DCO runs {start['start_s'] * 1e6:.3f} us after EN and is within {startup.TOLERANCE_HZ / 1e6:g} MHz "
        f"of its settled frequency after {start['settle_s'] * 1e6:.3f} us, {len(start['curve'])} curve points")
    return start, cpu


def tdc_figures(env, vdd, folder):
    """TDC step, the interval that reads code zero, the same for one period with CAL = 1, and the
    start delay of each dither bit."""
    text, cpu = loop.ngspice(loop.tdc_deck(env), folder, "tdc")
    dither = tdc_pairs.dither_delays(text)
    codes, cal_code = tdc_pairs.read_codes(folder, vdd)
    first, last = tdc_pairs.monotonic_run(tdc_pairs.intervals(), codes)
    span = slice(first, last + 1)
    intervals = tdc_pairs.intervals()[span]
    step = tdc_pairs.fitted_step(intervals, codes[span])

    # Code c is read from zero + c steps, so the middle of each reading sits half a step above
    zero = float(np.mean(intervals - (np.asarray(codes[span]) + 0.5) * step))
    cal_zero = tdc_pairs.CAL_INTERVAL - (cal_code + 0.5) * step
    if not 0 < cal_code < tdc_pairs.STAGES:
        raise ModelError(f"the CAL = 1 pair read code {cal_code}, outside the line")
    say(f"TDC step {step * 1e12:.2f} ps, code zero at {zero * 1e12:.1f} ps, one period of "
        f"{tdc_pairs.CAL_INTERVAL * 1e12:.0f} ps read as {cal_code} codes")
    say(f"start dither {dither[0]:.2f} and {dither[1]:.2f} ps, {dither[0] / (step * 1e12):.3f} and "
        f"{dither[1] / (step * 1e12):.3f} of a step")
    return {"tdc_step_ps": step * 1e12, "tdc_zero_ps": zero * 1e12, "tdc_cal_zero_ps": cal_zero * 1e12,
            "tdc_dither_0_ps": dither[0], "tdc_dither_1_ps": dither[1]}, cpu


def block_figures(path, function, names, *arguments):
    """Figures from another bench's measurement, every one of the names given and finite."""
    module = load_module(path)
    try:
        figures = getattr(module, function)(*arguments)
    except Exception as error:
        raise ModelError(f"{path.name} failed: {error}") from None
    missing = [name for name in names if not isinstance(figures.get(name), (int, float)) or not np.isfinite(figures[name])]
    if missing:
        raise ModelError(f"{path.name} gives no {', '.join(missing)}, so the model can't run")
    return figures


def tdc_noise(env, folder, tdc, retime_delay_ps):
    """Per-stage jitter of both lines, and the TDC noise summed over the stages and paths that the
    longest locked interval crosses."""
    module = load_module(TDC_NOISE)
    try:
        stages, cpu = module.measure(env, folder)
    except Exception as error:
        raise ModelError(f"{TDC_NOISE.name} failed: {error}") from None
    if set(stages) != {("rise", "start"), ("rise", "stop"), ("fall", "start"), ("fall", "stop")}:
        raise ModelError(f"{TDC_NOISE.name} gives no jitter for some stages: {sorted(stages)}")
    longest = 2e12 / (LOWEST_FCW * loop.F_REF)
    code = int(np.clip(np.ceil((longest - (tdc["tdc_zero_ps"] - retime_delay_ps)) / tdc["tdc_step_ps"]), 0, module.LAST_CODE))
    noise = module.interval_jitter(stages, code) * 1e12
    say(f"TDC noise {noise:.3f} ps rms at code {code}, the longest locked interval ({longest:.0f} ps); an estimate from "
        ".noise at points of each stage's edge, with the start and stop paths at the worst stage's jitter")
    figures = {f"tdc_jitter_{stage}_{line}_ps": value * 1e12 for (stage, line), value in stages.items()}
    return figures | {"tdc_noise_ps": noise, "tdc_noise_code": code}, cpu


def write_parameters(path, points, start, tdc, pushing, noise):
    lines = ["# Model parameters written by benches/model/model.py from this corner's block decks"]
    lines += [f"dco_point_{cb}_{ab}_{tb}_ghz = {value:.6f}" for (cb, ab, tb), value in sorted(points.items())]
    lines.append("# DCO start after bias_en, from the start deck and the point decks at raised VBP")
    for index, (time, ppm) in enumerate(start["curve"]):
        lines += [f"dco_start_{index}_us = {time * 1e6:.4f}", f"dco_start_{index}_ppm = {ppm:.2f}"]
    # The TDC deck's zero is an interval from FREF to CKR, the model's from FREF to the CKV edge that launches CKR
    lines += [f"tdc_step_ps = {tdc['tdc_step_ps']:.4f}", f"tdc_zero_ps = {tdc['tdc_zero_ps'] - pushing['retime_delay_ps']:.4f}",
              f"tdc_cal_zero_ps = {tdc['tdc_cal_zero_ps']:.4f}",
              f"tdc_dither_0_ps = {tdc['tdc_dither_0_ps']:.4f}", f"tdc_dither_1_ps = {tdc['tdc_dither_1_ps']:.4f}"]
    # The TDC noise is an estimate from .noise of the lines' stages, not a measured transient
    lines += [f"# tdc_noise_ps from .noise at code {tdc['tdc_noise_code']}", f"tdc_noise_ps = {tdc['tdc_noise_ps']:.4f}",
              f"dco_push_mhz_per_v = {pushing['dco_push_mhz_per_v']:.4f}",
              f"ref_delay_push_ps_per_v = {pushing['ref_buffer_push_ps_per_v']:.4f}",
              f"ckv_delay_push_ps_per_v = {pushing['ckv_buffer_push_ps_per_v']:.4f}",
              f"tdc_interval_push_ps_per_v = {pushing['tdc_interval_push_ps_per_v']:.4f}",
              f"tdc_interval_push_lag_deg = {pushing['tdc_interval_push_lag_deg']:.2f}",
              f"tdc_step_push_pct_per_v = {pushing['tdc_step_push_pct_per_v']:.4f}",
              f"tdc_step_push_lag_deg = {pushing['tdc_step_push_lag_deg']:.2f}",
              f"output_delay_push_ps_per_v = {pushing['divider_push_ps_per_v'] + pushing['lo_buffer_push_ps_per_v']:.4f}",
              f"dco_noise_dbc_hz = {noise['pn_1m_dbc']:.3f}",
              "dco_noise_offset_mhz = 1"]
    path.write_text("\n".join(lines) + "\n")


def build_model():
    """Build the model's programs, which make does at once when they are up to date."""
    built = subprocess.run(["make", "-s", "-C", str(ROOT / "model"), "tools"], capture_output=True, text=True)
    if built.returncode != 0:
        raise ModelError(f"the model build failed: {(built.stdout + built.stderr).strip()[-600:]}")


def run_model(arguments, log):
    """Run a model program, echo its progress, and return its figures."""
    started = os.times()
    result = subprocess.run(arguments, capture_output=True, text=True)
    used = os.times()
    log.write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if line.startswith("model:"):
            print(line, flush=True)
    if result.returncode != 0:
        raise ModelError(f"{Path(arguments[0]).name} failed: {result.stderr.strip()[-600:]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{Path(arguments[0]).name} printed {line!r}") from None
    return figures, used.children_user - started.children_user


def main():
    started = time.time()
    env = loop.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    say(f"corner {env['SIGNOFF_CORNER']}, vdd {vdd} V, run folder {folder}")
    build_model()

    # Block decks at this corner. The TDC deck comes first, because the loop bench at this corner
    # runs the same deck after its DCO presets and then takes this bench's run of it (shared_decks)
    blocks = folder / "blocks"
    say("TDC step and offsets")
    tdc, cpu_tdc = tdc_figures(env, vdd, blocks)
    say("DCO band points with the loop's loads")
    points, cpu_dco = dco_points(env, blocks)
    say("DCO start after EN")
    start, cpu_start = dco_start(env, blocks, points)
    print(f"dco_start_us = {start['start_s'] * 1e6:.4f}")
    print(f"dco_settle_us = {start['settle_s'] * 1e6:.4f}")
    say("supply pushing under a 20 mV, 10 MHz ripple")
    cpu_before = os.times().children_user
    pushing = block_figures(PUSHING, "measure", PUSHING_FIGURES, env, folder / "pushing")
    say("DCO phase noise estimate")
    noise = block_figures(DCO_NOISE, "estimate", NOISE_FIGURES, env, folder / "dco_noise")
    cpu_blocks = os.times().children_user - cpu_before
    say("TDC stage noise from .noise at points of each stage's edge")
    jitter, cpu_noise = tdc_noise(env, folder / "tdc_noise", tdc, pushing["retime_delay_ps"])
    tdc |= jitter

    # Print every pushing and TDC noise figure
    for name, value in pushing.items():
        print(f"{name} = {value:.4f}")
    for name, value in jitter.items():
        print(f"{name} = {value:.4f}")

    parameters = folder / "model.params"
    write_parameters(parameters, points, start, tdc, pushing, noise)
    say(f"parameters in {parameters}")

    say("model runs of crevo_top from cold start: lock time, jitter, transfer and supply ripple")
    figures, cpu_loop = run_model([str(MODEL_BUILD / "crevo_chip"), "figures", str(parameters)], folder / "crevo_chip.log")

    say("every figure below is from the C++ model, fed by this corner's block decks")
    for name in FIGURES + ["lock_fcw", "lock_time_30_1_us", "rj_fcw", "dj_fcw", "ref_spur_fcw"]:
        if name in figures:
            print(f"{name} = {figures[name]:.4f}")
    # A figure that crevo_chip withholds, because a run behind it did not lock or lost lock, stays
    # unprinted: its row then fails in the sign-off for want of a value, while the block decks'
    # figures above still stand
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        say(f"not given, for runs that did not lock or lost lock (see crevo_chip.log): {', '.join(missing)}")
    print(f"cpu_min_decks = {(cpu_dco + cpu_start + cpu_tdc + cpu_blocks + cpu_noise) / 60:.2f}")
    print(f"cpu_min_model = {cpu_loop / 60:.2f}")
    say(f"done in {(time.time() - started) / 60:.1f} min")


def entry():
    """Run the bench, and stop with a message and exit code 1 on any missing deck, module or block figure."""
    try:
        main()
    except (ModelError, loop.BenchError, tdc_pairs.TdcError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    entry()
