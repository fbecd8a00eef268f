"""Supply pushing under a 20 mV, 10 MHz ripple"""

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
# that the retime flops see FREF low between pairs. The first edge comes 0.7 of a period after
# FREF, because at 0.5 the synchronising flop at ss missed FREF at the ripple's trough.
BURST_RISE, BURST_FALL = 5, 4
BURST_DELAY = 0.7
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
    """PWL points of CKV bursts whose first rising edge falls BURST_DELAY periods after each FREF edge."""
    points = ["0 0"]
    for start in pair_starts():
        for edge, count in ((start, BURST_RISE), (start + FREF_WIDTH, BURST_FALL)):
            points += [pulse(edge + (BURST_DELAY + index) * T_DCO, T_DCO / 2) for index in range(count)]
    return "\n+ ".join(points)


def tdc_deck(env):
    d_nodes = [f"d{index}" for index in range(loop.TDC_STAGES - 1, -1, -1)]
    # Centre the measured pairs on the ripple's rising zero crossing
    phase = -360 * RIPPLE_HZ * (pair_starts()[1] + pair_starts()[-1]) / 2
    return loop.fill(HERE / "pushing_tdc.sp", common_values(env) | {
        "RIPPLE_PHASE": f"{phase:.2f}", "FREF_PWL": "\n+ ".join(["0 0"] + [pulse(start, FREF_WIDTH) for start in pair_starts()]),
        "CKV_PWL": ckv_bursts(), "D_NODES": " ".join(d_nodes),
        "D_LOADS": "\n".join(f"xw{node} {node} 0 cparasitic c=3f" for node in d_nodes),
        "STEP": f"{TDC_MAX_STEP / 10:.4g}", "STOP": f"{pair_starts()[-1] + PAIR_SPACING:.4g}",
        "MAX_STEP": f"{TDC_MAX_STEP:.4g}"} | tdc_rail())


def tdc_rail():
    """The .ic of the TDC's line rail, and a short run without the ripple that settles it under
    the deck's own pairs. Samples three pairs apart decay far enough for the extrapolation."""
    tdc = loop.tdc_pairs
    node = f"xtdc.{tdc.RAIL}"
    moments = pair_starts()[[2, 5, 8]] - 0.2e-9
    return {"TDC_RAIL_IC": tdc.rail_ic(node),
            "TDC_RAIL_SETTLING": tdc.rail_settling(node, moments, TDC_MAX_STEP / 10, TDC_MAX_STEP,
                                                   before="alterparam ripple=0\n", after=f"alterparam ripple={RIPPLE_V}\n")}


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


def analyse_tdc(time, waves, vdd):
    """Change per volt of the TDC's stop path less its start path, and of its step."""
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
    start_path = s0 - fref
    stop_path = p0 - launch
    supply = lw.sample(time, waves["vdd"], fref)
    step = ((same_way_after(time, waves["s20"], half, s0, s0_rising) - s0)
            - (same_way_after(time, waves["p20"], half, p0, p0_rising) - p0)) / STAGES_FOR_STEP
    say(f"{len(fref)} TDC pairs, FREF to CKR {np.mean(ckr - fref) * 1e12:.1f} ps, start path {np.mean(start_path) * 1e12:.1f} ps, "
        f"CKR {np.mean(ckr - launch) * 1e12:.1f} ps and the stop path {np.mean(stop_path) * 1e12:.1f} ps after the launching CKV edge, step {np.mean(step) * 1e12:.2f} ps "
        f"over stages 0 to {STAGES_FOR_STEP}")
    interval_push, interval_lag = lagged_slope(stop_path - start_path, supply, fref)
    step_push, step_lag = lagged_slope(step, supply, fref)
    say(f"in-phase fits alone: interval {slope(stop_path - start_path, supply) * 1e12:.1f} ps/V, "
        f"step {slope(step, supply) / np.mean(step) * 100:.1f} %/V")
    return {"retime_delay_ps": float(np.mean(ckr - launch)) * 1e12,
            "tdc_interval_push_ps_per_v": interval_push * 1e12, "tdc_interval_push_lag_deg": interval_lag,
            "tdc_step_push_pct_per_v": step_push / np.mean(step) * 100, "tdc_step_push_lag_deg": step_lag}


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
