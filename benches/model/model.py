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
import loop  # noqa: E402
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

# Not measured by any deck yet. The TDC's own noise needs .noise on the vernier lines, so
# 1 ps rms is assumed and printed as a stand-in.
TDC_NOISE_STANDIN_PS = 1.0

# Stand-ins for a bench that is not on this branch. The pushing is the first cut's at tt (the
# review's ripple measurement of the DCO, and the ref_buffer and lo_buffer benches), with zero
# for what no deck measured and the retime flop's delay from the counter bench at tt. The DCO
# noise is the specification's limit.
STANDIN_PUSHING = {"dco_push_mhz_per_v": -173.0, "ref_buffer_push_ps_per_v": 26.5, "ckv_buffer_push_ps_per_v": 0.0,
                   "divider_push_ps_per_v": 0.0, "lo_buffer_push_ps_per_v": -8.2, "tdc_interval_push_ps_per_v": 0.0,
                   "tdc_step_push_pct_per_v": 0.0, "retime_delay_ps": 90.0}
STANDIN_DCO_NOISE = {"pn_1m_dbc": -108.0}


class ModelError(RuntimeError):
    pass


def say(text):
    print(f"model: {text}", flush=True)


def optional_module(path, name):
    """A block measurement that another bench provides, or None while it is not on this branch."""
    if not path.is_file():
        return None
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def dco_points(env, folder):
    """Frequency of the DCO with its loop loads at each listed code, two decks at a time."""
    period = 1 / (loop.FCW * loop.F_REF)
    found, cpu, pending = {}, 0.0, list(DCO_POINTS)
    while pending:
        batch, pending = pending[:2], pending[2:]
        runs = []
        for codes in batch:
            deck = loop.fill(loop.HERE / "dco_point.sp", {
                "HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "STDCELLS": loop.stdcells(),
                "CODES": loop.code_sources(*codes),
                "STEP": f"{period / loop.STEPS_PER_DCO_CYCLE:.4g}", "STOP": f"{DCO_RUN_CYCLES * period:.4g}",
                "FIRST": DCO_FIRST, "LAST": DCO_LAST})
            runs.append((codes, loop.Run(deck, folder, "dco_cb{}_ab{}_tb{}".format(*codes))))
        for codes, run in runs:
            text, used = run.finish()
            cpu += used
            found[codes] = loop.figure(text, "f_ghz")
            say("DCO at coarse {} acquisition {} tracking {}: {:.4f} GHz".format(*codes, found[codes]))
    return found, cpu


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


def block_figures(path, function, env, folder, standin):
    """Figures from another bench's measurement, or its stand-in while that bench is missing."""
    module = optional_module(path, path.stem)
    if module is None:
        say(f"STAND-IN: {path.relative_to(ROOT)} is not on this branch, so these figures are assumed: "
            + ", ".join(f"{name} {value}" for name, value in standin.items()))
        return dict(standin)
    try:
        return getattr(module, function)(env, folder)
    except Exception as error:
        raise ModelError(f"{path.name} failed: {error}") from None


def write_parameters(path, points, tdc, pushing, noise):
    lines = ["# Model parameters written by benches/model/model.py from this corner's block decks"]
    lines += [f"dco_point_{cb}_{ab}_{tb}_ghz = {value:.6f}" for (cb, ab, tb), value in sorted(points.items())]
    # The TDC deck's zero is an interval from FREF to CKR, the model's from FREF to the CKV edge that launches CKR
    lines += [f"tdc_step_ps = {tdc['tdc_step_ps']:.4f}", f"tdc_zero_ps = {tdc['tdc_zero_ps'] - pushing['retime_delay_ps']:.4f}",
              f"tdc_cal_zero_ps = {tdc['tdc_cal_zero_ps']:.4f}",
              f"tdc_dither_0_ps = {tdc['tdc_dither_0_ps']:.4f}", f"tdc_dither_1_ps = {tdc['tdc_dither_1_ps']:.4f}"]
    lines += [f"tdc_noise_ps = {TDC_NOISE_STANDIN_PS}",
              f"dco_push_mhz_per_v = {pushing['dco_push_mhz_per_v']:.4f}",
              f"ref_delay_push_ps_per_v = {pushing['ref_buffer_push_ps_per_v']:.4f}",
              f"ckv_delay_push_ps_per_v = {pushing['ckv_buffer_push_ps_per_v']:.4f}",
              f"tdc_interval_push_ps_per_v = {pushing['tdc_interval_push_ps_per_v']:.4f}",
              f"tdc_step_push_pct_per_v = {pushing['tdc_step_push_pct_per_v']:.4f}",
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

    # Block decks at this corner
    blocks = folder / "blocks"
    say("DCO band points with the loop's loads")
    points, cpu_dco = dco_points(env, blocks)
    say("TDC step and offsets")
    tdc, cpu_tdc = tdc_figures(env, vdd, blocks)
    say("supply pushing under a 20 mV, 10 MHz ripple")
    cpu_before = os.times().children_user
    pushing = block_figures(ROOT / "benches" / "model" / "pushing.py", "measure", env, folder / "pushing", STANDIN_PUSHING)
    say("DCO phase noise estimate")
    noise = block_figures(ROOT / "benches" / "dco_noise" / "dco_noise.py", "estimate", env, folder / "dco_noise",
                          STANDIN_DCO_NOISE)
    cpu_blocks = os.times().children_user - cpu_before

    # Print every pushing figure, and hold back the ripple figure when a path gave none
    for name, value in pushing.items():
        print(f"{name} = {value:.4f}")
    withheld = set()
    for name in STANDIN_PUSHING:
        if name not in pushing:
            if name == "retime_delay_ps":
                raise ModelError("the pushing deck gives no retime delay, so the model's TDC offset is not known")
            say(f"FAILED: no {name} from the pushing decks, so dj_pp_ps is not given")
            pushing[name] = 0.0
            withheld.add("dj_pp_ps")

    parameters = folder / "model.params"
    write_parameters(parameters, points, tdc, pushing, noise)
    say(f"parameters in {parameters}")

    say("model runs of crevo_top from cold start: lock time, jitter, transfer and supply ripple")
    figures, cpu_loop = run_model([str(MODEL_BUILD / "crevo_chip"), "figures", str(parameters)], folder / "crevo_chip.log")

    say("every figure below is from the C++ model, fed by this corner's block decks")
    for name in FIGURES:
        if name in figures and name not in withheld:
            print(f"{name} = {figures[name]:.4f}")
        else:
            say(f"{name} is not measured")
    for name in ("lock_fcw", "lock_time_30_1_us", "rj_fcw", "dj_fcw", "ref_spur_fcw"):
        if name in figures:
            print(f"{name} = {figures[name]:.4f}")
    print(f"cpu_min_decks = {(cpu_dco + cpu_tdc + cpu_blocks) / 60:.2f}")
    print(f"cpu_min_model = {cpu_loop / 60:.2f}")
    say(f"done in {(time.time() - started) / 60:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, loop.BenchError, tdc_pairs.TdcError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
