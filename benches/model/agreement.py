"""Model against the transistor settling run"""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "loop"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import loopwave as lw  # noqa: E402
import tdc_pairs  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CREVO_LOOP = ROOT / "build" / "model" / "crevo_loop"
F_REF = 120e6
TAIL = 10


class AgreementError(RuntimeError):
    pass


def say(text):
    print(f"agreement: {text}", flush=True)


def transistor_errors(waves, names, vdd, fcw, min_delay):
    """Reference phase less DCO phase at each FREF edge of the settling run, by reference cycle,
    the interval from each FREF edge to the CKV edge that launched its CKR edge in DCO periods,
    each FREF edge's delay, and the median delay from a launching CKV edge to its CKR edge."""
    time, wave = lw.read_wrdata(waves, names)
    fref = lw.crossings(time, wave["fref"], vdd / 2, rising=True)
    ckv = lw.crossings(time, wave["ckv"], vdd / 2, rising=True)
    ckr = lw.crossings(time, wave["ckr"], vdd / 2, rising=True)
    fref = fref[(fref > ckv[1]) & (fref < ckv[-2]) & (fref < ckr[-1])]
    cycles = np.floor(fref * F_REF).astype(int)
    stops = ckr[np.searchsorted(ckr, fref)]
    launches = lw.launching_edges(ckv, stops, min_delay)
    intervals = (launches - fref) * fcw * F_REF
    return cycles, fcw * cycles - lw.dco_phase(ckv, fref), intervals, fref - cycles / F_REF, float(np.median(stops - launches))


def tdc_parameters(blocks, vdd):
    """TDC step, the intervals that read code zero and the start dither delays, from the loop
    bench's short TDC deck."""
    codes, cal_code = tdc_pairs.read_codes(blocks, vdd)
    first, last = tdc_pairs.monotonic_run(tdc_pairs.intervals(), codes)
    intervals = tdc_pairs.intervals()[first:last + 1]
    step = tdc_pairs.fitted_step(intervals, codes[first:last + 1])
    zero = float(np.mean(intervals - (np.asarray(codes[first:last + 1]) + 0.5) * step))
    dither = tdc_pairs.dither_delays((Path(blocks) / "tdc.log").read_text(errors="replace"))
    return {"tdc_step_ps": step * 1e12, "tdc_zero_ps": zero * 1e12,
            "tdc_cal_zero_ps": (tdc_pairs.CAL_INTERVAL - (cal_code + 0.5) * step) * 1e12,
            "tdc_dither_0_ps": dither[0], "tdc_dither_1_ps": dither[1]}


def write_plant(path, points, tdc, retime_delay):
    lines = ["# Plant of the settling run, written by benches/model/agreement.py from the loop bench's decks"]
    lines += [f"dco_point_{cb}_{ab}_{tb}_ghz = {hz / 1e9:.7f}" for (cb, ab, tb), hz in sorted(points.items())]

    # The deck's zero is an interval from FREF to CKR, the plant's from FREF to the CKV edge that launches CKR
    tdc = tdc | {"tdc_zero_ps": tdc["tdc_zero_ps"] - retime_delay * 1e12}
    lines += [f"{name} = {value:.4f}" for name, value in tdc.items()]
    lines += ["tdc_noise_ps = 0"]
    path.write_text("\n".join(lines) + "\n")


def model_errors(plant, settings, cycles, log):
    """The same run in crevo_core around the plant, noiseless like the transistors."""
    arguments = [str(CREVO_LOOP), "settle", str(plant), f"cycles={cycles}"]
    arguments += [f"{name}={value}" for name, value in settings.items()]
    result = subprocess.run(arguments, capture_output=True, text=True)
    log.write_text(" ".join(arguments) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise AgreementError(f"crevo_loop settle failed: {result.stderr.strip()[-400:]}")
    rows = np.genfromtxt(result.stdout.splitlines(), delimiter=",", names=True)
    if rows.size < cycles:
        raise AgreementError(f"crevo_loop settle gave {rows.size} of {cycles} cycles")
    return rows


def model_error(waves, names, vdd, blocks, points, settings, folder, min_delay):
    """RMS of the model's phase step response less the transistors', over the RMS of the
    transistors', in percent. Each response is the edge phase error from the alignment sample
    to the end of the run, taken about its own mean over the last ten cycles. min_delay is the
    shortest retime clock-to-output, which finds the CKV edge that launched each CKR edge. None
    when the comparison can't be made, so that the row fails."""
    try:
        return compare(waves, names, vdd, blocks, points, settings, Path(folder), min_delay)
    except (AgreementError, lw.WaveError, tdc_pairs.TdcError, OSError) as error:
        say(f"FAILED: no model_error_pct: {error}")
        return None


def compare(waves, names, vdd, blocks, points, settings, folder, min_delay):
    folder.mkdir(parents=True, exist_ok=True)
    cycles, measured, intervals, delays, retime_delay = transistor_errors(waves, names, vdd, settings["fcw"], min_delay)
    say(f"CKR comes {retime_delay * 1e12:.1f} ps after its launching CKV edge in the transistor run")
    plant = folder / "settle_plant.params"
    write_plant(plant, points, tdc_parameters(blocks, vdd), retime_delay)

    # Move the model's FREF edges as the reference buffer's output settles in the transistor run
    moved = np.interp(np.arange(cycles[-1] + 1), cycles, delays - delays[0])
    settings = settings | {"reference_delay_ps": ",".join(f"{value * 1e12:.3f}" for value in moved)}

    # Start the model's DCO where FREF meets it in the transistor run, so that the TDC reads the
    # same interval to the launching edge in the first cycle that both runs have
    trial = model_errors(plant, settings | {"start_phase": 0}, int(cycles[-1]) + 1, folder / "crevo_loop_trial.log")
    first = int(cycles[0])
    phase = settings["fcw"] * first - trial["edge_error_cycles"][first]
    start = float(np.mod(-intervals[0] - phase, 1.0))
    rows = model_errors(plant, settings | {"start_phase": start}, int(cycles[-1]) + 1, folder / "crevo_loop_settle.log")

    # Compare from the sample that aligns the reference phase
    aligned = np.flatnonzero(np.abs(rows["logic_error_cycles"] - settings["offset"]) < 1e-4)
    if aligned.size == 0:
        raise AgreementError("the model's logic never aligned its reference phase")
    start = int(rows["cycle"][aligned[0]])
    error, kept, transistors, model = relative_error(cycles, measured, rows["edge_error_cycles"], start)
    np.savetxt(folder / "agreement.csv", np.column_stack([kept, transistors, model]), delimiter=",",
               header="cycle,transistor_error_cycles,model_error_cycles", comments="", fmt=["%d", "%.6f", "%.6f"])
    say(f"cycles {start} to {cycles[-1]}: transistors {lw.rms(transistors):.4f} cycle rms about the end, "
        f"model less transistors {lw.rms(model - transistors):.4f} cycle rms, {error:.1f} %")
    return error


def relative_error(cycles, measured, model_errors, start):
    """RMS of the model's response less the transistors' over the RMS of the transistors', in
    percent, from cycle start on. measured holds the transistor phase error at each listed cycle,
    and model_errors the model's at every cycle from zero. Each response is taken about its own
    mean over the last TAIL cycles. Returns the error, the cycles compared and both responses."""
    cycles = np.asarray(cycles)
    measured, model_errors = np.asarray(measured, dtype=float), np.asarray(model_errors, dtype=float)
    if cycles.ndim != 1 or cycles.shape != measured.shape or np.any(np.diff(cycles) <= 0):
        raise AgreementError("the transistor cycles and phase errors do not pair up in rising order")
    keep = cycles >= start
    if np.count_nonzero(keep) < 2 * TAIL:
        raise AgreementError(f"only {np.count_nonzero(keep)} transistor cycles after the alignment at cycle {start}")
    if cycles[0] < 0 or cycles[-1] >= len(model_errors):
        raise AgreementError(f"the model ran {len(model_errors)} cycles, short of transistor cycle {cycles[-1]}")
    transistors = measured[keep]
    model = model_errors[cycles[keep]]
    if not (np.all(np.isfinite(transistors)) and np.all(np.isfinite(model))):
        raise AgreementError("a phase error is not a number")
    transistors = transistors - transistors[-TAIL:].mean()
    model = model - model[-TAIL:].mean()
    if not lw.rms(transistors) > 0:
        raise AgreementError("the transistor response does not move, so there is nothing to compare")
    return 100 * lw.rms(model - transistors) / lw.rms(transistors), cycles[keep], transistors, model
