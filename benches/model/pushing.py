"""Supply pushing under a 20 mV, 10 MHz ripple"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "loop"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_pushing  # noqa: E402
import loop  # noqa: E402
import loopwave as lw  # noqa: E402

HERE = Path(__file__).resolve().parent
OUTPUT_WAVES = ["vdd", "fref", "ckv", "ip", "in", "lop", "lon"]
TDC_WAVES = ["vdd", "fref", "ckv", "ckr", "s0", "p0", "s20", "p20"]

RIPPLE_V = 0.02
RIPPLE_HZ = 10e6
F_REF = 120e6
FCW = 30
T_DCO = 1 / (FCW * F_REF)

# The output deck lets the bias, divider and couplings settle for 30 ns, then takes two ripple
# periods, and its fits take out a linear drift of what is still settling.
OUTPUT_SETTLE = 30e-9
OUTPUT_STOP = OUTPUT_SETTLE + 2 / RIPPLE_HZ
OUTPUT_STEPS_PER_DCO_CYCLE = 25

# The TDC deck runs one warm-up pair and twelve more at the reference rate, which spread over
# one whole ripple period and draw the loop's current from the line rail. Behind the rail's
# filter the lines' delays lag the ripple, so their pushing is fitted in phase and quadrature.
TDC_PAIRS = 12
PAIR_SPACING = 1 / F_REF
FIRST_PAIR = 2e-9
FREF_WIDTH = 1.5e-9
TDC_MAX_STEP = 20e-12
# CKV bursts: five rising edges after each rising FREF edge and four after each falling one, so
# that the retime flops see FREF low between pairs. The first edge after FREF comes 0.6 of a period
# after it at the source, which puts FREF at the synchronising flop about 0.7 of a period ahead
# of that edge; FREF nearer its edge was missed at ss at the ripple's trough. Four edges run
# ahead of each rising FREF edge, so that the edges that take FREF and launch CKR come from
# drivers and flops that are already switching, as from the running DCO, and not from the first
# edge of a burst, which comes late and short.
BURST_LEAD, BURST_RISE, BURST_FALL = 4, 5, 4
BURST_DELAY = 0.6
EDGE = 25e-12
STAGES_FOR_STEP = 20

class PushingError(RuntimeError):
    pass


def say(text):
    print(f"pushing: {text}", flush=True)


def common_values(env):
    return {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "STDCELLS": loop.stdcells(),
            "RIPPLE_V": RIPPLE_V, "RIPPLE_HZ": f"{RIPPLE_HZ:g}", "F_REF": f"{F_REF:g}"}


def output_deck(env):
    return loop.fill(HERE / "pushing_output.sp", common_values(env) | {
        "F_DCO": f"{FCW * F_REF:g}", "STEP": f"{T_DCO / OUTPUT_STEPS_PER_DCO_CYCLE:.4g}", "STOP": f"{OUTPUT_STOP:.4g}"})


def pair_starts():
    return FIRST_PAIR + PAIR_SPACING * np.arange(TDC_PAIRS + 1)


def pulse(rise, width):
    return (f"{rise * 1e12:.2f}p 0 {(rise + EDGE) * 1e12:.2f}p {{vdd}} "
            f"{(rise + width) * 1e12:.2f}p {{vdd}} {(rise + width + EDGE) * 1e12:.2f}p 0")


def ckv_bursts():
    """PWL points of CKV bursts whose first rising edge after each FREF edge falls BURST_DELAY
    periods after it, with BURST_LEAD edges ahead of each rising FREF edge."""
    points = ["0 0"]
    for start in pair_starts():
        for edge, first, count in ((start, -BURST_LEAD, BURST_RISE), (start + FREF_WIDTH, 0, BURST_FALL)):
            points += [pulse(edge + (BURST_DELAY + index) * T_DCO, T_DCO / 2) for index in range(first, count)]
    return "\n+ ".join(points)


def tdc_values(env, fref_width):
    """Values that both TDC decks fill: the ripple, the FREF pairs, the TDC outputs and their
    loads, the time steps and the rail's settling."""
    d_nodes = [f"d{index}" for index in range(loop.TDC_STAGES - 1, -1, -1)]
    # Centre the measured pairs on the ripple's rising zero crossing
    phase = -360 * RIPPLE_HZ * (pair_starts()[1] + pair_starts()[-1]) / 2
    return common_values(env) | {
        "RIPPLE_PHASE": f"{phase:.2f}", "FREF_PWL": "\n+ ".join(["0 0"] + [pulse(start, fref_width) for start in pair_starts()]),
        "D_NODES": " ".join(d_nodes), "D_LOADS": "\n".join(f"xw{node} {node} 0 cparasitic c=3f" for node in d_nodes),
        "STEP": f"{TDC_MAX_STEP / 10:.4g}", "STOP": f"{pair_starts()[-1] + PAIR_SPACING:.4g}",
        "MAX_STEP": f"{TDC_MAX_STEP:.4g}"}


def tdc_deck(env):
    return loop.fill(HERE / "pushing_tdc.sp", tdc_values(env, FREF_WIDTH) | {"CKV_PWL": ckv_bursts()} | tdc_rail())


def tdc_rail(after=f"alterparam ripple={RIPPLE_V}\n"):
    """The .ic of the TDC's line rail, and a short run without the ripple that settles it under
    the deck's own pairs. Samples three pairs apart decay far enough for the extrapolation."""
    tdc = loop.tdc_pairs
    node = f"xtdc.{tdc.RAIL}"
    moments = pair_starts()[[2, 5, 8]] - 0.2e-9
    return {"TDC_RAIL_IC": tdc.rail_ic(node),
            "TDC_RAIL_SETTLING": tdc.rail_settling(node, moments, TDC_MAX_STEP / 10, TDC_MAX_STEP,
                                                   before="alterparam ripple=0\n", after=after)}


# The check deck measures the TDC's stop path less its start path a second way. CKV and CKVB
# run without a break, FREF is half high as in the loop and comes through the reference buffer's
# last two inverters, and the same pairs run once without the ripple and once with it from the same
# rail level. The pushing is fitted to the difference of the two runs, pair by pair, so that the
# rail's settling and the counter's state drop out. FREF comes through the same inverters as in
# the pushing deck, with the same CKV edge after it.
CHECK_FREF_WIDTH = PAIR_SPACING / 2
CHECK_WAVES = {"still": "tdc_check_still.txt", "ripple": "tdc_check_ripple.txt"}


def check_deck(env):
    # A CKV rising edge BURST_DELAY periods after each FREF edge at the source, the first one
    # within the first DCO period
    delay = np.mod(FIRST_PAIR + BURST_DELAY * T_DCO, T_DCO)
    return loop.fill(HERE / "pushing_tdc_check.sp", tdc_values(env, CHECK_FREF_WIDTH) | {
        "CKV_DELAY": f"{delay * 1e12:.2f}p", "EDGE": f"{EDGE * 1e12:.0f}p",
        "CKV_HIGH": f"{(T_DCO / 2 - EDGE) * 1e12:.3f}p", "T_DCO": f"{T_DCO * 1e12:.3f}p"} | tdc_rail(after=""))


def periodic_delays(times, period):
    """Delay of each edge of a train against an ideal clock of the given period that starts at
    time zero, unwrapped about the circular mean so that a delay near a whole period does not jump."""
    times = np.asarray(times, dtype=float)
    if times.size < 8:
        raise PushingError(f"only {times.size} edges")
    gaps = np.diff(times) / period
    if np.any(np.abs(gaps - np.round(gaps)) > 0.2) or np.any(np.round(gaps) < 1):
        raise PushingError("an edge train skips or doubles an edge")
    delays = np.mod(times, period)
    centre = np.mod(np.angle(np.mean(np.exp(2j * np.pi * delays / period))) / (2 * np.pi), 1) * period
    return np.mod(delays - centre + period / 2, period) - period / 2 + centre


def slope(values, supply, times=None):
    """Least-squares slope of values against the supply at the same edges, with a linear drift
    in time fitted beside it when the edge times are given."""
    values, supply = np.asarray(values, dtype=float), np.asarray(supply, dtype=float)
    if values.size < 8 or np.ptp(supply) < RIPPLE_V:
        raise PushingError("too few edges, or the supply does not span the ripple")
    columns = [supply - supply.mean(), np.ones_like(supply)]
    if times is not None:
        columns.append(np.asarray(times, dtype=float) - np.mean(times))
    return np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0][0]


def phasor(values, times):
    """Complex amplitude of the ripple's frequency in values sampled at the given times, from a
    least-squares fit of a cosine, a sine and a constant. The samples must spread over the period,
    so that the cosine and the sine stay apart."""
    values, times = np.asarray(values, dtype=float), np.asarray(times, dtype=float)
    angle = 2 * np.pi * RIPPLE_HZ * times
    columns = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    if values.size < 8 or np.linalg.cond(columns) > 4:
        raise PushingError("too few samples, or they do not spread over the ripple's period")
    cosine, sine, _ = np.linalg.lstsq(columns, values, rcond=None)[0]
    return complex(cosine, -sine)


def lagged_slope(values, supply, times):
    """Pushing of values by the supply ripple, in units of values per volt, and the lag of values
    behind the supply in degrees. The sign goes with the pushing, so that the lag stays within
    90 degrees either way."""
    ripple = phasor(supply, times)
    if abs(ripple) < RIPPLE_V / 2:
        raise PushingError("the supply does not carry the ripple at the sample times")
    ratio = phasor(values, times) / ripple
    lag = -np.degrees(np.angle(ratio))
    if abs(lag) <= 90:
        return abs(ratio), lag
    return -abs(ratio), lag - 180 * np.sign(lag)


def both_ways(time, value, level):
    return np.sort(np.concatenate([lw.crossings(time, value, level, rising=True),
                                   lw.crossings(time, value, level, rising=False)]))


def same_way_after(time, value, level, moments, rising):
    """First crossing after each moment in the direction given for it. An even number of
    stages passes an edge in its own direction, while the previous pair's other edge, still in
    the line at ss, comes the other way."""
    edges = {True: lw.crossings(time, value, level, rising=True), False: lw.crossings(time, value, level, rising=False)}
    return np.array([first_after(edges[bool(up)], np.array([moment]))[0] for moment, up in zip(moments, rising)])


def first_after(edges, moments):
    index = np.searchsorted(edges, moments, side="right")
    if np.any(index >= len(edges)):
        raise PushingError("a path has no edge after its input")
    return edges[index]


def last_before(edges, moments):
    index = np.searchsorted(edges, moments, side="left") - 1
    if np.any(index < 0):
        raise PushingError("no CKV edge before a CKR edge")
    return edges[index]


def analyse_output(time, waves, vdd):
    """Reference buffer, CKV buffer, divider and LO buffer delay change per volt."""
    half = vdd / 2
    keep = lambda edges: edges[(edges > OUTPUT_SETTLE) & (edges < OUTPUT_STOP - 1e-9)]  # noqa: E731
    at = lambda moments: lw.sample(time, waves["vdd"], moments)  # noqa: E731
    fref = keep(lw.crossings(time, waves["fref"], half, rising=True))
    ckv = keep(lw.crossings(time, waves["ckv"], half, rising=True))
    divided = keep(both_ways(time, waves["ip"] - waves["in"], 0))
    lo = keep(both_ways(time, waves["lop"] - waves["lon"], 0))
    fref_delays = periodic_delays(fref, 1 / F_REF)
    divider = slope(periodic_delays(divided, T_DCO), at(divided), divided)
    output = slope(periodic_delays(lo, T_DCO), at(lo), lo)
    say(f"{len(fref)} FREF edges {np.mean(fref_delays) * 1e12:.1f} ps after the crystal, {len(ckv)} CKV edges, "
        f"{len(divided)} divider and {len(lo)} LO crossings")
    return {"ref_buffer_push_ps_per_v": slope(fref_delays, at(fref), fref) * 1e12,
            "ckv_buffer_push_ps_per_v": slope(periodic_delays(ckv, T_DCO), at(ckv), ckv) * 1e12,
            "divider_push_ps_per_v": divider * 1e12,
            "lo_buffer_push_ps_per_v": (output - divider) * 1e12}


def tdc_paths(time, waves, vdd):
    """Each pair's FREF edge, start path, stop path, step from stages 0 to 20, the supply at the
    FREF edge and CKR after its launching CKV edge."""
    half = vdd / 2
    fref = lw.crossings(time, waves["fref"], half, rising=True)
    fref = fref[fref > pair_starts()[1] - PAIR_SPACING / 2]
    if len(fref) != TDC_PAIRS:
        raise PushingError(f"{len(fref)} FREF edges where {TDC_PAIRS} pairs were sent")
    ckv = lw.crossings(time, waves["ckv"], half, rising=True)
    ckr = first_after(lw.crossings(time, waves["ckr"], half, rising=True), fref)
    sampling = first_after(ckv, fref)
    margin = (sampling - fref) / T_DCO
    if np.any(margin < 0.2) or np.any(margin > 0.8):
        raise PushingError(f"FREF lands {margin.min():.2f} to {margin.max():.2f} of a DCO period before the "
                           "synchronising CKV edge, too near an edge")
    interval = (ckr - fref) / T_DCO
    if np.any(np.abs(interval - np.median(interval)) > 0.5) or np.any(interval < 1) or np.any(interval > 3):
        raise PushingError(f"FREF to CKR spans {interval.min():.2f} to {interval.max():.2f} DCO periods")

    # Start path from FREF, stop path from the CKV edge that launches CKR
    s0 = first_after(both_ways(time, waves["s0"], half), fref)
    p0 = first_after(both_ways(time, waves["p0"], half), ckr)
    s0_rising = np.isin(s0, lw.crossings(time, waves["s0"], half, rising=True))
    p0_rising = np.isin(p0, lw.crossings(time, waves["p0"], half, rising=True))
    launch = last_before(ckv, ckr)
    step = ((same_way_after(time, waves["s20"], half, s0, s0_rising) - s0)
            - (same_way_after(time, waves["p20"], half, p0, p0_rising) - p0)) / STAGES_FOR_STEP
    return {"fref": fref, "start": s0 - fref, "stop": p0 - launch, "step": step,
            "supply": lw.sample(time, waves["vdd"], fref), "ckr": ckr - launch, "fref_to_ckr": ckr - fref}


def describe(paths):
    return (f"FREF to CKR {np.mean(paths['fref_to_ckr']) * 1e12:.1f} ps, start path {np.mean(paths['start']) * 1e12:.1f} ps, "
            f"CKR {np.mean(paths['ckr']) * 1e12:.1f} ps and the stop path {np.mean(paths['stop']) * 1e12:.1f} ps after the "
            f"launching CKV edge, step {np.mean(paths['step']) * 1e12:.2f} ps over stages 0 to {STAGES_FOR_STEP}")


def analyse_tdc(time, waves, vdd):
    """Change per volt of the TDC's stop path less its start path, and of its step."""
    paths = tdc_paths(time, waves, vdd)
    fref, supply, step = paths["fref"], paths["supply"], paths["step"]
    say(f"{len(fref)} TDC pairs, {describe(paths)}")
    interval_push, interval_lag = lagged_slope(paths["stop"] - paths["start"], supply, fref)
    step_push, step_lag = lagged_slope(step, supply, fref)
    say(f"in-phase fits alone: interval {slope(paths['stop'] - paths['start'], supply) * 1e12:.1f} ps/V, "
        f"step {slope(step, supply) / np.mean(step) * 100:.1f} %/V")
    return {"retime_delay_ps": float(np.mean(paths["ckr"])) * 1e12,
            "tdc_interval_push_ps_per_v": interval_push * 1e12, "tdc_interval_push_lag_deg": interval_lag,
            "tdc_step_push_pct_per_v": step_push / np.mean(step) * 100, "tdc_step_push_lag_deg": step_lag}


def analyse_check(folder, vdd):
    """The check deck's pushing of the stop path less the start path, and of the step: the rippled
    run less the run without ripple, pair by pair, against the supply at each FREF edge."""
    runs = {name: tdc_paths(*lw.read_wrdata(Path(folder) / file, TDC_WAVES), vdd) for name, file in CHECK_WAVES.items()}
    still, ripple = runs["still"], runs["ripple"]
    if np.any(np.abs(ripple["fref"] - still["fref"]) > 5e-12):
        raise PushingError("the two runs' FREF edges are more than 5 ps apart")
    for name, paths in runs.items():
        say(f"check deck, run {name}: {describe(paths)}")
    interval = (ripple["stop"] - ripple["start"]) - (still["stop"] - still["start"])
    push, lag = lagged_slope(interval, ripple["supply"], ripple["fref"])
    step_push, step_lag = lagged_slope(ripple["step"] - still["step"], ripple["supply"], ripple["fref"])
    parts = {name: lagged_slope(ripple[name] - still[name], ripple["supply"], ripple["fref"]) for name in ("start", "stop", "ckr")}
    say("check deck, pushing of the start path {:.1f} ps/V, the stop path {:.1f} ps/V and CKR after its CKV edge {:.1f} ps/V".format(
        *(parts[name][0] * 1e12 for name in ("start", "stop", "ckr"))))
    return {"tdc_interval_push_check_ps_per_v": push * 1e12, "tdc_interval_push_check_lag_deg": lag,
            "tdc_step_push_check_pct_per_v": step_push / np.mean(still["step"]) * 100, "tdc_step_push_check_lag_deg": step_lag}


def measure(env, folder):
    """Pushing of every path that the model carries, the DCO's from its own deck, one deck at a time."""
    folder = Path(folder)
    vdd = float(env["SIGNOFF_VDD"])
    say(f"{RIPPLE_V * 1e3:.0f} mV peak, {RIPPLE_HZ / 1e6:.0f} MHz on VDD, FREF at {F_REF / 1e6:.0f} MHz, "
        f"tank drive and CKV at FCW {FCW}")
    # A path that does not work leaves its figures out, so that the model bench stops
    figures, cpu = {}, {}
    for deck, name, waves, names, analyse in ((output_deck(env), "output", "output_waves.txt", OUTPUT_WAVES, analyse_output),
                                              (tdc_deck(env), "tdc", "tdc_waves.txt", TDC_WAVES, analyse_tdc)):
        _, cpu[name] = loop.ngspice(deck, folder, name)
        try:
            figures |= analyse(*lw.read_wrdata(folder / waves, names), vdd)
        except (PushingError, lw.WaveError) as error:
            say(f"FAILED: the {name} deck gives no pushing figure: {error}")
    say(f"deck CPU {cpu['output'] / 60:.2f} min for the output paths, {cpu['tdc'] / 60:.2f} min for the TDC")
    figures["pushing_cpu_min"] = sum(cpu.values()) / 60
    return figures | dco_pushing.measure(env, folder / "dco")


def check_bench():
    """The tdc_push bench: the TDC's stop path less its start path from the pushing deck, which
    the model takes, and from the check deck, and how far the two lie apart. The pushing deck is
    the model bench's, so within one sign-off run one of the two benches takes the other's run of
    it (shared_decks)."""
    env = loop.environment()
    folder = Path(env["SIGNOFF_DIR"]) / "pushing"
    vdd = float(env["SIGNOFF_VDD"])
    say(f"TDC pushing at {env['SIGNOFF_CORNER']} from the pushing deck and from the check deck, runs in {folder}")
    started = os.times().children_user
    # The check deck first, so that the model bench has mostly run the pushing deck by its end
    loop.ngspice(check_deck(env), folder, "tdc_check")
    figures = analyse_check(folder, vdd)
    loop.ngspice(tdc_deck(env), folder, "tdc")
    figures |= analyse_tdc(*lw.read_wrdata(folder / "tdc_waves.txt", TDC_WAVES), vdd)
    deck, check = figures["tdc_interval_push_ps_per_v"], figures["tdc_interval_push_check_ps_per_v"]
    figures["tdc_interval_push_agreement_pct"] = abs(deck - check) / abs(check) * 100
    for name in ("tdc_interval_push_ps_per_v", "tdc_interval_push_lag_deg", "tdc_interval_push_check_ps_per_v",
                 "tdc_interval_push_check_lag_deg", "tdc_interval_push_agreement_pct", "tdc_step_push_pct_per_v",
                 "tdc_step_push_lag_deg", "tdc_step_push_check_pct_per_v", "tdc_step_push_check_lag_deg"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"cpu_min_decks = {(os.times().children_user - started) / 60:.2f}")


if __name__ == "__main__":
    if sys.argv[1:] != ["--check"]:
        sys.exit("usage: pushing.py --check, through signoff as the tdc_push bench")
    try:
        check_bench()
    except (PushingError, lw.WaveError, loop.BenchError) as error:
        print(f"pushing: error: {error}", file=sys.stderr)
        sys.exit(1)
