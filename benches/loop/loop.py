"""Crevo loop bench"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import agreement  # noqa: E402
import loopwave as lw  # noqa: E402
import shared_decks  # noqa: E402
import tdc_pairs  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
F_REF = 120e6
FCW = 30.1
TRACK_MID = 32
LOCK_COUNT = 8
STEPS_PER_DCO_CYCLE = 40
# The preset decks time CKV rises 30 to 46, which come before 51 periods of FCW 30.1 down to about 3.3 GHz.
# The tank still drifts down by about 0.03 MHz a cycle there, so the window is not moved earlier.
DCO_FIRST_RISE = 30
DCO_LAST_RISE = 46
DCO_POINT_CYCLES = 51
# The settling run's DCO is an integrated phase, so its time step sets no frequency error
SETTLE_STEPS_PER_DCO_CYCLE = 20
PHE_LSB = 1.0 / 1024
TDC_STAGES = tdc_pairs.STAGES
# count nodes at the capture flops' inputs
COUNT_NODES = ["xcnt.i0", "xcnt.o1", "xcnt.i2", "xcnt.o3", "xcnt.i4"]

# shortest retime clock-to-output, so the CKV edge that launched a CKR edge is found
RETIME_MIN_DELAY = 40e-12

# Settling run: behavioural DCO and counter, started near lock with a phase error. The lock flag
# rose 18.6 to 21.6 cycles after release at tt, ss and ff in the 40-cycle runs of the clean-clone
# CI run of commit 1e7f72c, so 32 cycles leave the last ten, over which the residual is taken, after it.
SETTLE_RESET = 2
SETTLE_CYCLES = 32
SETTLE_OFFSET = 0.15

# Check run: every block in transistors, started in lock with a smaller phase error. The logic is
# released after four reference cycles, because the tank's frequency still rises by about 2 MHz over
# the third and fourth after the operating point, and the first correction is judged on the phase error.
CHECK_RESET = 4
CHECK_CYCLES = 7
CHECK_OFFSET = 0.1

WAVES = ["fref", "ckv", "ckr", "j4", "j3", "j2", "j1", "j0", "locked", "idd",
         *[f"pe{bit}" for bit in range(11, -1, -1)], *[f"tb{bit}" for bit in range(5, -1, -1)]]


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"loop: {text}", flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment {', '.join(missing)}; run this bench through signoff")
    env = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise BenchError(f"{name} names no file: {env[name]}")
    return env


def stdcells():
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not path.is_file():
        raise BenchError(f"no kit standard cells at {path}")
    return path


def fill(template, values):
    text = template.read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if left := re.findall(r"@[A-Z_0-9]+@", text):
        raise BenchError(f"{template.name}: no value for {', '.join(sorted(set(left)))}")
    return text


class Run:
    """One ngspice process on a deck in its own folder."""

    def __init__(self, deck, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        self.path = folder / f"{name}.sp"
        self.path.write_text(deck)
        self.log = folder / f"{name}.log"
        self.errors = folder / f"{name}.err"
        self.started = time.time()

        # Keep ngspice's notes out of the printed figures, since a note can land in the middle of a line
        with open(self.log, "w") as out, open(self.errors, "w") as err:
            self.process = subprocess.Popen(["ngspice", "-b", self.path.name], cwd=folder, stdout=out, stderr=err)

    def finish(self):
        """Wait for the run and return its output and CPU seconds, failing on any ngspice error."""
        _, status, usage = os.wait4(self.process.pid, 0)
        code = os.waitstatus_to_exitcode(status)
        text = self.log.read_text(errors="replace")
        notes = self.errors.read_text(errors="replace")
        bad = [line for line in (text + "\n" + notes).splitlines()
               if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|no such vector", line)]
        if code != 0 or bad:
            raise BenchError(f"ngspice failed on {self.path}: {(bad or ['exit code %d' % code])[0].strip()}")
        return text, usage.ru_utime


def ngspice(deck, folder, name, key_files=()):
    """Run a deck, or take the run of the same deck that another bench of this sign-off run made
    (shared_decks). key_files are files beside the deck that it reads by a relative name."""
    return shared_decks.run(deck, Path(folder), name, lambda text, where, called: Run(text, where, called).finish(), key_files)


def figure(text, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"no figure {name} in the output")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"figure {name} is not a number: {found[-1]}") from None


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def code_sources(coarse, acq, track):
    """Bank code lines: a source a bit behind a kit buffer, as the logic drives them."""
    lines = []
    for prefix, value, width in (("cb", coarse, 5), ("ab", acq, 4), ("tb", track, 6)):
        for index, level in zip(range(width - 1, -1, -1), bits(value, width)):
            node = f"{prefix}{index}"
            lines.append(f"v{node}s {node}s 0 {'{vdd}' if level else '0'}")
            lines.append(f"xdrv{node} {node} {node}s vdd 0 sg13g2_buf_1")
    return "\n".join(lines)


def code_levels(vdd, coarse, acq, track):
    """An .ic line that holds every bank input at its code's level and the start dither at 0."""
    levels = []
    for prefix, value, width in (("cb", coarse, 5), ("ab", acq, 4), ("tb", track, 6)):
        levels += [f"v({prefix}{index})={vdd if level else 0}" for index, level in zip(range(width - 1, -1, -1), bits(value, width))]
    levels += ["v(dither1)=0", "v(dither0)=0"]
    return ".ic " + " ".join(levels)


class Presets:
    """DCO codes and gains at this corner, from short decks of the DCO with its loop loads."""

    def __init__(self, env, folder):
        self.env, self.folder, self.cpu = env, folder, 0.0
        self.found = {}

    def frequency(self, coarse, acq, track):
        # Reuse a code that the search has already run
        if (coarse, acq, track) in self.found:
            return self.found[coarse, acq, track]
        period = 1 / (FCW * F_REF)
        deck = fill(HERE / "dco_point.sp", {
            "HEADER": self.env["SIGNOFF_HEADER"], "NETLIST": self.env["SIGNOFF_NETLIST"], "STDCELLS": stdcells(),
            "CODES": code_sources(coarse, acq, track),
            "STEP": f"{period / STEPS_PER_DCO_CYCLE:.4g}", "STOP": f"{DCO_POINT_CYCLES * period:.4g}",
            "FIRST": DCO_FIRST_RISE, "LAST": DCO_LAST_RISE, "VBP_SHIFT": 0})
        text, cpu = ngspice(deck, self.folder, f"dco_cb{coarse}_ab{acq}_tb{track}")
        self.cpu += cpu
        self.found[coarse, acq, track] = figure(text, "f_ghz") * 1e9
        return self.found[coarse, acq, track]

    def search(self):
        target = FCW * F_REF
        self.coarse = 0
        for bit in range(4, -1, -1):
            trial = self.coarse | (1 << bit)
            found = self.frequency(trial, 8, TRACK_MID)
            say(f"coarse {trial}: {found / 1e9:.4f} GHz")
            if found <= target:
                self.coarse = trial
        below, self.acq = None, 0
        for bit in range(3, -1, -1):
            trial = self.acq | (1 << bit)
            found = self.frequency(self.coarse, trial, TRACK_MID)
            say(f"coarse {self.coarse} acquisition {trial}: {found / 1e9:.4f} GHz")
            if found <= target:
                self.acq, below = trial, found
        if below is None:
            below = self.frequency(self.coarse, self.acq, TRACK_MID)
        above = self.frequency(self.coarse, min(self.acq + 1, 15), TRACK_MID)
        self.acq_step = above - below if self.acq < 15 else float("nan")

        # Take the nearer of the two acquisition codes around the target
        if self.acq < 15 and abs(above - target) < abs(below - target):
            self.acq, self.centre = self.acq + 1, above
        else:
            self.centre = below
        low = self.frequency(self.coarse, self.acq, 16)
        high = self.frequency(self.coarse, self.acq, 48)
        self.track_step = (high - low) / 32
        if self.track_step <= 0 or not self.acq_step > 0:
            raise BenchError(f"a fine bank does not raise the frequency: tracking {self.track_step / 1e3:.1f} kHz, acquisition {self.acq_step / 1e6:.2f} MHz a code")
        say(f"presets coarse {self.coarse} acquisition {self.acq}: {self.centre / 1e9:.4f} GHz at mid code, "
            f"tracking {self.track_step / 1e3:.1f} kHz and acquisition {self.acq_step / 1e6:.2f} MHz a code")
        return self


def tdc_deck(env, dither=True):
    """The short deck of tdc_pairs, with the start dither pairs unless told, on the corner's header and netlist."""
    deck = tdc_pairs.deck_text(dither=dither).split("\n")
    deck = [deck[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", f".include {stdcells()}"] + deck[1:]
    return "\n".join(deck)


def tdc_step(env, vdd, folder):
    """TDC step fitted over one to two DCO periods on the short deck of tdc_pairs, and the settled level
    of the TDC's line rail, which the loop decks take as their .ic. The deck keeps the start dither
    pairs after the ramp, because the model comparison takes each dither bit's start delay from it."""
    text, cpu = ngspice(tdc_deck(env), folder, "tdc")
    rail = tdc_pairs.rail_level(text, vdd)
    figures = tdc_pairs.analyse(folder, vdd)
    if "step_ps" not in figures:
        raise BenchError("the short TDC deck gives no step")
    say(f"TDC step {figures['step_ps']:.2f} ps from codes {figures['code_low']} to {figures['code_high']}, "
        f"line rail settled at {rail:.4f} V")
    return figures["step_ps"] * 1e-12, cpu, rail


def counter_delay(env, vdd, folder):
    """Latest delay from a falling CKV edge to the count bit that it changes, on a short counter deck
    at the loop's frequency, for the settling run's behavioural counter. The deck first runs the DCO at
    the preset deck's code nearest the loop's frequency, and drives the ckv_buffer at that tank's
    amplitude through the coil's winding resistance."""
    target = FCW * F_REF
    found = {}
    for log in folder.glob("dco_cb*_ab*_tb*.log"):
        code = re.fullmatch(r"dco_cb(\d+)_ab(\d+)_tb(\d+)\.log", log.name)
        if code:
            found[tuple(int(part) for part in code.groups())] = figure(log.read_text(errors="replace"), "f_ghz") * 1e9
    if not found:
        raise BenchError(f"no preset DCO deck in {folder} to take the tank's code from")
    code = min(found, key=lambda key: abs(found[key] - target))
    coil = re.search(r"(?im)^\s*R1\s+\S+\s+\S+\s+([0-9.eE+-]+)", (ROOT / "spice" / "coil.sp").read_text())
    if not coil:
        raise BenchError("spice/coil.sp has no winding resistance R1")
    deck = fill(HERE / "counter_delay.sp", {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "STDCELLS": stdcells(),
                                            "CODES": code_sources(*code), "COIL_R": coil[1],
                                            "DCO_STEP": f"{1 / target / 50:.4g}", "FREQ": f"{target:.6g}", "STOP": "4n"})
    text, cpu = ngspice(deck, folder, "counter_delay")
    amplitude, mean = figure(text, "tank_amplitude_v"), figure(text, "tank_mean_v")
    if not 0.05 < amplitude < 0.8:
        raise BenchError(f"the tank swings {amplitude:.3f} V a side in the counter deck's DCO run")
    say(f"counter driven at {amplitude:.3f} V a side about {mean:.3f} V, the tank of code {code} at {found[code] / 1e9:.4f} GHz")
    t, w = lw.read_wrdata(folder / "counter_delay_waves.txt", ["ckv", *COUNT_NODES])
    falls = lw.crossings(t, w["ckv"], vdd / 2, rising=False)
    changes = np.sort(np.concatenate([lw.crossings(t, w[node], vdd / 2, rising=rising)
                                      for node in COUNT_NODES for rising in (True, False)]))
    changes = changes[changes > 1.2e-9]
    if len(changes) < 5:
        raise BenchError(f"the counter changed only {len(changes)} times in its deck")
    delays = [change - falls[falls < change][-1] for change in changes]
    if max(delays) > 1 / target:
        raise BenchError(f"the counter changes {max(delays) * 1e12:.1f} ps after a falling CKV edge, more than a period")
    return max(delays), cpu


def build_logic(folder, presets, inv_period, track_preset, offset):
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "crevo_cosim_params.svh"
    params.write_text(
        "// Loop configuration written by benches/loop/loop.py for this run\n\n"
        f"localparam real FCW           = {FCW};\n"
        f"localparam real INV_PERIOD    = {inv_period:.6f};\n"
        f"localparam real DCO_GAIN      = {F_REF / presets.track_step:.3f};\n"
        f"localparam real TRACK_PRESET  = {track_preset:.4f};\n"
        f"localparam int  COARSE_PRESET = {presets.coarse};\n"
        f"localparam int  ACQ_PRESET    = {presets.acq};\n"
        f"localparam real PHASE_OFFSET  = {offset};\n"
        f"localparam int  LOCK_COUNT    = {LOCK_COUNT};\n"
        "localparam int  GEAR_CYCLES   = 0;\n"
        "localparam int  TDC_DITHER    = 1;\n")
    build = subprocess.run(["bash", str(ROOT / "benches" / "build_cosim.sh"), str(folder), str(params)], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"the d_cosim build failed: {build.stderr.strip()[-400:]}")


def operating_point_deck(deck):
    """The same deck, solved for its DC operating point and printed node by node."""
    start, end = deck.index(".control"), deck.index(".endc")
    return deck[:start] + ".control\nop\nprint all > operating_point.txt\n" + deck[end:]


def nodesets(path):
    """.nodeset lines for every node voltage of an ngspice 'print all' listing."""
    lines = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no operating point listing: {error}") from None
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([^\s=]+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchError(f"{Path(path).name}: unreadable line {line!r}")
        name, value = match.groups()
        if "#" in name or name.startswith("@"):
            continue
        try:
            volts = float(value)
        except ValueError:
            raise BenchError(f"{Path(path).name}: {name} is not a number: {value}") from None
        if not np.isfinite(volts):
            raise BenchError(f"{Path(path).name}: {name} is {value}")
        lines.append(f".nodeset v({name})={volts:.6g}")
    if not lines:
        raise BenchError(f"{Path(path).name}: no node voltages")
    return "\n".join(lines)


def deck_values(env, reset, cycles, steps_per_cycle=STEPS_PER_DCO_CYCLE):
    t_ref = 1 / F_REF
    d_nodes = [f"d{index}" for index in range(TDC_STAGES - 1, -1, -1)]
    return {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "STDCELLS": stdcells(),
            "D_NODES": " ".join(d_nodes), "D_LOGIC": " ".join(f"{node}_l" for node in d_nodes),
            "D_LOADS": "\n".join(f"xw{node} {node} 0 cparasitic c=3f" for node in d_nodes),
            "RESET_RELEASE": f"{(reset - 0.25) * t_ref:.5g}",
            "STEP": f"{1 / (FCW * F_REF) / steps_per_cycle:.4g}", "STOP": f"{(reset + cycles + 1) * t_ref:.5g}"}


def analyse(path, vdd, reset, offset, count=True):
    """Figures of one loop run from its waveforms."""
    t, w = lw.read_wrdata(path, WAVES)
    half = vdd / 2
    t_ref = 1 / F_REF
    t_v = 1 / (FCW * F_REF)
    fref_rise = lw.crossings(t, w["fref"], half, rising=True)
    fref_fall = lw.crossings(t, w["fref"], half, rising=False)
    ckv_rise = lw.crossings(t, w["ckv"], half, rising=True)
    ckv_fall = lw.crossings(t, w["ckv"], half, rising=False)
    ckr_rise = lw.crossings(t, w["ckr"], half, rising=True)
    if len(fref_rise) < reset + 4:
        raise BenchError(f"only {len(fref_rise)} FREF edges in {path.name}")
    result = {}

    # Compare each capture with the CKV falling edges before its launching edge
    if count:
        captures = ckr_rise[(ckr_rise > fref_rise[1]) & (ckr_rise < t[-1] - 2e-9)]
        counts = [lw.johnson_count([lw.sample(t, w[f"j{bit}"], [edge + 1e-9])[0] > half for bit in range(4, -1, -1)])
                  for edge in captures]
        launches = lw.launching_edges(ckv_rise, captures, RETIME_MIN_DELAY)
        result["count_errors"] = lw.count_errors(ckv_fall, launches, counts)
        result["captures"] = len(captures)

    # Sample the logic outputs just before each falling FREF edge
    samples = fref_fall[(fref_fall > fref_rise[0]) & (fref_fall < t[-1] - 0.1e-9)] - 0.2e-9
    phe = np.array([lw.twos_complement([lw.sample(t, w[f"pe{bit}"], [moment])[0] > half for bit in range(11, -1, -1)])
                    for moment in samples]) * PHE_LSB
    track = np.array([sum(int(lw.sample(t, w[f"tb{bit}"], [moment])[0] > half) << bit for bit in range(6)) for moment in samples])
    result["locked"] = int(lw.sample(t, w["locked"], [t[-1] - 0.1e-9])[0] > half)

    # Judge the first correction from the DCO edges
    usable = fref_rise[(fref_rise > ckv_rise[1]) & (fref_rise < ckv_rise[-2])]
    wave_error = lw.phase_error(usable, ckv_rise, FCW)
    aligned = int(np.argmin(np.abs(usable - (reset + 1) * t_ref)))
    moved = aligned + 1
    if moved + 3 >= len(usable):
        raise BenchError(f"{path.name} ends before the first correction can be judged")
    f_before = lw.mean_frequency(ckv_rise, usable[moved - 2], usable[moved])
    f_after = lw.mean_frequency(ckv_rise, usable[moved + 1], usable[moved + 3])
    result["correction_sign"] = lw.correction_sign(offset, f_before, f_after, wave_error[moved], wave_error[moved + 3])
    result["f_before_ghz"], result["f_after_ghz"] = f_before / 1e9, f_after / 1e9

    # Take the residual from the edges about its mean, since the flop and buffer delays shift the lock point
    tail = wave_error[-10:]
    result["residual_ps"] = lw.rms(tail - np.mean(tail)) * t_v * 1e12
    result["phe_residual_ps"] = lw.rms(phe[-10:]) * t_v * 1e12
    # Average the power over the last ten reference cycles, or all but the first of a shorter run
    result["power_mw"] = lw.supply_power(t, w["idd"], vdd, usable[max(1, len(usable) - 10)], usable[-1]) * 1e3
    result["phe"], result["track"], result["wave_error"] = phe, track, wave_error
    return result


def measure_blocks(env, vdd, folder):
    """Presets, TDC step and counter delay at this corner from the short decks, one deck at a time."""
    say("finding preset codes from the DCO with its loop loads")
    presets = Presets(env, folder).search()
    say("measuring the TDC step")
    step, cpu_tdc, rail = tdc_step(env, vdd, folder)
    say("timing the counter")
    count_delay, cpu_count = counter_delay(env, vdd, folder)
    say(f"counter changes {count_delay * 1e12:.1f} ps after the falling CKV edge")
    return presets, step, rail, count_delay, presets.cpu + cpu_tdc + cpu_count


def print_blocks(presets, step, rail, count_delay, cpu_blocks):
    print(f"preset_coarse = {presets.coarse}")
    print(f"preset_acq = {presets.acq}")
    print(f"preset_offset_mhz = {(presets.centre - FCW * F_REF) / 1e6:.3f}")
    print(f"track_step_khz = {presets.track_step / 1e3:.2f}")
    print(f"tdc_step_ps = {step * 1e12:.3f}")
    print(f"tdc_rail_v = {rail:.4f}")
    print(f"counter_delay_ps = {count_delay * 1e12:.2f}")
    print(f"cpu_min_blocks = {cpu_blocks / 60:.2f}")


def check_run(env, vdd, folder, presets, inv_period, rail, locked_track):
    """The check run: every block in transistors from the presets, after a DC operating point that
    gives its node sets. Its two decks are shared with the other bench of the sign-off run that runs
    them (loop and loop_check), so that one runs them and the other takes their files."""
    check_dir = folder / "check"
    build_logic(check_dir, presets, inv_period, locked_track, CHECK_OFFSET)
    logic = [check_dir / "crevo_cosim_params.svh"]
    values = deck_values(env, CHECK_RESET, CHECK_CYCLES) | {
        "ANALOG": ROOT / "spice" / "crevo_analog.sp", "IC_CODES": code_levels(vdd, presets.coarse, presets.acq, round(locked_track)),
        "TDC_RAIL_IC": f".ic v(xana.xtdc.{tdc_pairs.RAIL})={rail:.5f}"}
    _, cpu_op = ngspice(operating_point_deck(fill(HERE / "loop.sp", values | {"NODESETS": ""})), check_dir, "operating_point", logic)

    # Leave the TDC's line rail to its .ic, since the operating point holds it at VDD
    values["NODESETS"] = "\n".join(line for line in nodesets(check_dir / "operating_point.txt").splitlines()
                                   if f"xtdc.{tdc_pairs.RAIL})" not in line)
    _, cpu_check = ngspice(fill(HERE / "loop.sp", values), check_dir, "loop", logic)
    return analyse(check_dir / "loop_waves.txt", vdd, CHECK_RESET, CHECK_OFFSET), cpu_op, cpu_check


def print_check(check, presets, locked_track):
    say("figures from the check run (every analog block in transistors)")
    print(f"count_errors = {check['count_errors']}")
    print(f"count_captures = {check['captures']}")
    print(f"correction_sign = {check['correction_sign']}")
    fitted = presets.centre + (round(locked_track) - TRACK_MID) * presets.track_step
    print(f"check_fit_error_mhz = {(check['f_before_ghz'] * 1e9 - fitted) / 1e6:.3f}")
    print(f"power_mw = {check['power_mw']:.3f}")
    print(f"check_locked = {check['locked']}")


def main(mode="loop"):
    """mode loop: short decks, settling run and check run; check: short decks and check run alone, for
    the loop_check bench; blocks: the short decks alone."""
    started = time.time()
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    say(f"corner {env['SIGNOFF_CORNER']}, vdd {vdd} V, run folder {folder}")
    presets, step, rail, count_delay, cpu_blocks = measure_blocks(env, vdd, folder / "blocks")

    # Print the short decks' figures alone when asked, for work on those decks
    if mode == "blocks":
        say("block figures and CPU of the short decks")
        print(f"acq_step_mhz = {presets.acq_step / 1e6:.3f}")
        print(f"dco_points = {len(presets.found)}")
        print_blocks(presets, step, rail, count_delay, cpu_blocks)
        say(f"done in {(time.time() - started) / 60:.1f} min")
        return
    inv_period = step * FCW * F_REF
    locked_track = TRACK_MID + (FCW * F_REF - presets.centre) / presets.track_step
    if not 0 <= locked_track <= 63:
        raise BenchError(f"the tracking bank can't reach lock from the presets: code {locked_track:.1f}")

    if mode == "check":
        say(f"check run: every block in transistors, {CHECK_CYCLES} reference cycles from tracking code {locked_track:.2f}, "
            "in a sign-off slot of its own; the loop bench takes its decks' runs")
        check, cpu_op, cpu_check = check_run(env, vdd, folder, presets, inv_period, rail, locked_track)
        print_check(check, presets, locked_track)
        print(f"cpu_min_blocks = {cpu_blocks / 60:.2f}")
        print(f"cpu_min_check = {(cpu_check + cpu_op) / 60:.2f}")
        say(f"done in {(time.time() - started) / 60:.1f} min")
        return

    # Run the settling deck and then the check deck, one ngspice process at a time, because
    # signoff's -j alone sets how many run at once
    settle_dir = folder / "settle"
    build_logic(settle_dir, presets, inv_period, locked_track, SETTLE_OFFSET)
    say(f"settling run: behavioural DCO and counter, transistor phase detector, {SETTLE_CYCLES} reference cycles")
    values = deck_values(env, SETTLE_RESET, SETTLE_CYCLES, SETTLE_STEPS_PER_DCO_CYCLE) | {
        "F0": f"{presets.centre:.6g}", "KTRK": f"{presets.track_step:.6g}", "KACQ": f"{presets.acq_step:.6g}",
        "TRACK_MID": TRACK_MID, "ACQ0": presets.acq,
        "COUNT_DELAY": f"{count_delay * 1e12:.1f}p", "TDC_RAIL_IC": f".ic v(xtdc.{tdc_pairs.RAIL})={rail:.5f}"}
    _, cpu_settle = ngspice(fill(HERE / "settle.sp", values), settle_dir, "settle", [settle_dir / "crevo_cosim_params.svh"])
    settle = analyse(settle_dir / "settle_waves.txt", vdd, SETTLE_RESET, SETTLE_OFFSET, count=False)
    rows = np.column_stack([np.arange(len(settle["phe"])), settle["phe"], settle["track"]])
    np.savetxt(folder / "loop_cycles.csv", rows, delimiter=",", header="cycle,phase_error_cycles,tracking_code", comments="", fmt=["%d", "%.6f", "%d"])
    edges = settle["wave_error"] - np.mean(settle["wave_error"][-10:])
    np.savetxt(folder / "loop_edges.csv", np.column_stack([np.arange(len(edges)), edges]), delimiter=",",
               header="cycle,edge_phase_error_cycles", comments="", fmt=["%d", "%.6f"])
    say(f"settling run: locked {settle['locked']}, residual {settle['residual_ps']:.2f} ps rms, "
        f"tracking code {np.mean(settle['track'][-10:]):.2f} over the last 10 cycles against {locked_track:.2f} from the fit")
    model_settings = {"fcw": FCW, "inverse_period": inv_period, "dco_gain": F_REF / presets.track_step, "track_preset": locked_track,
                      "coarse": presets.coarse, "acq": presets.acq, "offset": SETTLE_OFFSET, "lock_count": LOCK_COUNT,
                      "gear_cycles": 0, "release_cycles": SETTLE_RESET - 0.25}
    model_error = agreement.model_error(settle_dir / "settle_waves.txt", WAVES, vdd, folder / "blocks", presets.found,
                                        model_settings, folder / "model", RETIME_MIN_DELAY)

    say(f"check run: every block in transistors, {CHECK_CYCLES} reference cycles from tracking code {locked_track:.2f}")
    check, cpu_op, cpu_check = check_run(env, vdd, folder, presets, inv_period, rail, locked_track)

    say(f"figures from the settling run (behavioural DCO fitted at this corner, behavioural counter with the transistor counter's "
        f"{count_delay * 1e12:.1f} ps clock-to-output, no CML divider, transistor reference buffer, retime and TDC)")
    print(f"locked = {settle['locked']}")
    print(f"residual_ps = {settle['residual_ps']:.3f}")
    print(f"phe_residual_ps = {settle['phe_residual_ps']:.3f}")
    print(f"settle_correction_sign = {settle['correction_sign']}")
    if model_error is not None:
        print(f"model_error_pct = {model_error:.2f}")
    print_check(check, presets, locked_track)
    say("block figures and CPU, a deck taken from another bench of the sign-off run counted as zero")
    print_blocks(presets, step, rail, count_delay, cpu_blocks)
    print(f"cpu_min_settle = {cpu_settle / 60:.2f}")
    print(f"cpu_min_check = {(cpu_check + cpu_op) / 60:.2f}")
    if cpu_check > 0:
        print(f"cpu_s_per_cycle = {cpu_check / (CHECK_RESET + CHECK_CYCLES + 1):.1f}")
    say(f"done in {(time.time() - started) / 60:.1f} min")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Crevo loop bench, run through signoff")
    parser.add_argument("--blocks", action="store_true", help="run only the short decks and print their figures")
    parser.add_argument("--check", action="store_true", help="run the short decks and the check run alone (the loop_check bench)")
    arguments = parser.parse_args()
    try:
        main("blocks" if arguments.blocks else "check" if arguments.check else "loop")
    except (BenchError, lw.WaveError, tdc_pairs.TdcError) as error:
        print(f"loop: error: {error}", file=sys.stderr)
        sys.exit(1)
