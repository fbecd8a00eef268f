"""Phase detector sweep"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "loop"))
import loopwave as lw  # noqa: E402
import tdc_pairs  # noqa: E402

STAGES = 66
DECK = Path(__file__).with_name("phase_detector.sp")
COIL = Path(__file__).resolve().parents[1] / "spice" / "coil.sp"
WAVES = "phase_detector.txt"
TABLE = "phase_detector.csv"
LOG = "run.log"
COUNT_BITS = ["j4", "j3", "j2", "j1", "j0"]
NODES = [f"d{index}" for index in range(STAGES - 1, -1, -1)]
PROBES = ["xtal", "fref", "ckv", "ckvb", "ckr", "p0", f"p{STAGES - 1}", *COUNT_BITS]

LOW_END = 3.52e9
HIGH_END = 3.68e9
LEAD = 2
RESET_RELEASE = 1e-9
# The crystal's first rising crossing, which the bench does not read
LEAD_IN = 0.1e-9
SPAN_PERIODS = 1.3
COARSE = 6e-12
# Fine steps stay below the TDC step at every corner, 8.3 ps at ff
FINE = 4e-12
# Fine steps cover this far each side of the expected switch, which must lie within FINE_WINDOW - NEAR of it
FINE_WINDOW = 55e-12
NEAR = 40e-12
# The logic registers the TDC word and the count on the falling FREF edge, half a 120 MHz period after
# the rising one, so the crystal stays high that long and only its low half is shortened.
LOGIC_HIGH = 1 / (2 * 120e6)
# shortest retime clock-to-output, so the CKV edge that launched a CKR edge is found
RETIME_MIN_DELAY = 40e-12
CKR_WINDOW = 1.2e-9
# The stop edge must have passed this many stages beyond the code before the logic reads it
STOP_MARGIN = 2
# A stage output between these fractions of VDD is neither level for the logic's register
MIDRAIL = (0.2, 0.8)

# Short DCO run ahead of the sweep: the tank's amplitude a side is measured over the last 4 ns
DCO_STOP = 16e-9
DCO_STEPS = 50
DCO_WINDOW = (12e-9, 16e-9)
DCO_EARLY = (8e-9, 12e-9)
DCO_RISES = (25, 45)
TRACK_MID = 32
# The DCO code must run within this of the sweep's frequency
DCO_TOLERANCE = 30e6


@dataclass(frozen=True)
class Corner:
    """Sweep of one corner at one DCO frequency, centred on switch, the crystal crossing's position in the
    tank's period at which CKR moves to the next CKV edge. A reference cycle lasts cycles DCO periods,
    so that FREF stays low until CKR has fallen. The DCO runs at band code coarse, acquisition code acq
    and mid tracking code in the short run that measures the tank."""

    name: str
    frequency: float
    switch: float
    cycles: int
    coarse: int
    acq: int

    @property
    def period(self):
        return 1 / self.frequency

    @property
    def reference(self):
        return self.cycles * self.period

    @property
    def span(self):
        return SPAN_PERIODS * self.period

    @property
    def tail(self):
        return LOGIC_HIGH + 0.6e-9


# Switch positions from sweeps of the reference buffer, ckv_buffer and retime alone at each corner and end,
# with the tank drive of the short DCO run.
SWEEPS = {
    "ss": {LOW_END: Corner("ss", LOW_END, switch=314e-12, cycles=21, coarse=12, acq=8),
           HIGH_END: Corner("ss", HIGH_END, switch=216e-12, cycles=21, coarse=20, acq=8)},
    "tt": {LOW_END: Corner("tt", LOW_END, switch=-83e-12, cycles=19, coarse=10, acq=8),
           HIGH_END: Corner("tt", HIGH_END, switch=-100e-12, cycles=20, coarse=18, acq=8)},
    "ff": {LOW_END: Corner("ff", LOW_END, switch=-80e-12, cycles=19, coarse=8, acq=8),
           HIGH_END: Corner("ff", HIGH_END, switch=-102e-12, cycles=20, coarse=16, acq=8)},
}
# The end of the DCO range with the larger INL at each corner
WORST_END = {"ss": LOW_END, "tt": LOW_END, "ff": HIGH_END}
CORNERS = {name: SWEEPS[name][WORST_END[name]] for name in SWEEPS}


class DetectorError(RuntimeError):
    pass


def corner_name(vdd):
    """Corner for a supply, with the same thresholds as the deck's .if lines."""
    if vdd < 1.17:
        return "ss"
    if vdd > 1.23:
        return "ff"
    return "tt"


def sweep_at(vdd, frequency):
    """The corner's sweep whose DCO frequency the run's CKV shows."""
    name = corner_name(vdd)
    found = min(SWEEPS[name].values(), key=lambda sweep: abs(sweep.frequency - frequency))
    if abs(found.frequency - frequency) > 2e-3 * found.frequency:
        raise DetectorError(f"CKV runs at {frequency / 1e9:.4f} GHz, which is no sweep of {name}")
    return found


def positions(corner):
    """Crystal crossing positions in the tank's period: fine steps near the expected switch, coarse elsewhere."""
    low, high = corner.switch - corner.span / 2, corner.switch + corner.span / 2
    fine_low, fine_high = corner.switch - FINE_WINDOW, corner.switch + FINE_WINDOW
    points = [low]
    while points[-1] < high - 1e-15:
        here = points[-1]
        step = FINE if fine_low - 1e-15 <= here < fine_high - 1e-15 else COARSE
        if here < fine_low - 1e-15:
            step = min(step, fine_low - here)
        points.append(min(here + step, high))
    return np.round(np.array(points) * 1e15) / 1e15


def schedule(corner):
    """Crystal rising crossings: lead cycles at the first position, then one cycle a position."""
    where = positions(corner)
    where = np.concatenate([np.full(LEAD, where[0]), where])
    crossings = corner.reference * (1 + np.arange(len(where))) + where
    return {"positions": where[LEAD:], "crossings": crossings, "end": crossings[-1] + corner.tail}


def wrap(items, width=12):
    lines = [" ".join(items[start:start + width]) for start in range(0, len(items), width)]
    return "\n+ ".join(lines)


def crystal_phase(corner):
    """PWL of the crystal phase in cycles: each rising crossing at a whole cycle, each falling one
    LOGIC_HIGH later.

    Halves of unequal length move the crystal's mean away from 0.6 V, and the reference buffer's
    40 ns mean filter would drift towards it through the sweep and move every FREF edge. The run
    therefore starts just before a rising crossing, where the sine equals that mean, so the
    operating point puts the filter there."""
    times = schedule(corner)
    mean = 0.4 * (2 / np.pi) * (2 * LOGIC_HIGH - corner.reference) / corner.reference
    start = -1 + np.arcsin(mean / 0.4) / (2 * np.pi)
    points = [(0.0, start), (LEAD_IN, -1.0), (LEAD_IN + LOGIC_HIGH, -0.5)]
    for index, time in enumerate(times["crossings"]):
        points += [(time, index), (time + LOGIC_HIGH, index + 0.5)]
    # hold the crystal low after the last falling crossing
    points.append((times["end"], len(times["crossings"]) - 0.1))
    items = [f"{time * 1e12:.3f}p {value:.6g}" for time, value in points]
    return "vphase phase 0 pwl(\n+ " + wrap(" ".join(items).split(" ")) + ")"


def coil_resistance(path=COIL):
    """Series resistance of the coil model's winding."""
    found = re.search(r"(?im)^\s*R1\s+\S+\s+\S+\s+([0-9.eE+-]+)", path.read_text())
    if not found:
        raise DetectorError(f"{path.name} has no winding resistance R1")
    return float(found[1])


def by_supply(values):
    """A conditional expression on vdd with the thresholds of corner_name."""
    return f"{{vdd < 1.17 ? {values['ss']} : (vdd > 1.23 ? {values['ff']} : {values['tt']})}}"


def code_sources(corner):
    """Bank codes through kit buffers, as the logic drives them."""
    lines = []
    for prefix, value, width in (("cb", corner.coarse, 5), ("ab", corner.acq, 4), ("tb", TRACK_MID, 6)):
        for index in range(width - 1, -1, -1):
            node = f"{prefix}{index}"
            lines.append(f"v{node}s {node}s 0 {'{vdd}' if value >> index & 1 else '0'}")
            lines.append(f"xdrv{node} {node} {node}s vdd 0 sg13g2_buf_1")
    return "\n".join(lines)


def dco_part(corners):
    ss, tt, ff = corners["ss"], corners["tt"], corners["ff"]
    step = by_supply({name: f"{1 / corner.frequency / DCO_STEPS:.4g}" for name, corner in corners.items()})
    return f"""* DCO, bias and coil with the loop's tank loads, at a code near the sweep's frequency
xbias vdd 0 vdd vbp vbn bias
xdco vdd 0 vbp tp tn cb4 cb3 cb2 cb1 cb0 ab3 ab2 ab1 ab0 tb5 tb4 tb3 tb2 tb1 tb0 dco_core
xcoil tp tn coil
xckv vdd 0 tp tn ckv ckvb ckv_buffer
xdiv vdd 0 vbn tp tn ip in qp qn divider
xlo vdd 0 vbn ip in lop lon lo_buffer
xcklo lop 0 cap_cmim w=11.5u l=11.5u
xcklon lon 0 cap_cmim w=11.5u l=11.5u
xl1 l1 ckv vdd 0 sg13g2_inv_4
xl2 l2 ckvb vdd 0 sg13g2_inv_4
xwtp tp 0 cparasitic c=4f
xwtn tn 0 cparasitic c=4f
xwip ip 0 cparasitic c=5f
xwin in 0 cparasitic c=5f
xwckv ckv 0 cparasitic c=15f
xwckvb ckvb 0 cparasitic c=15f
.if (vdd < 1.17)
{code_sources(ss)}
.elseif (vdd > 1.23)
{code_sources(ff)}
.else
{code_sources(tt)}
.endif
.ic v(tp)=0.5 v(tn)=0.4
.tran {step} {DCO_STOP * 1e9:g}n
.save v(vdd) v(tp) v(tn) v(ckv)"""


def sweep_part(corners, full=True):
    ss, tt, ff = corners["ss"], corners["tt"], corners["ff"]
    loads = "\n".join(f"xw{node} {node} 0 cparasitic c=3f" for node in NODES)
    saves = " ".join(f"v({name})" for name in save_names(full) + ([f"xtdc.{tdc_pairs.RAIL}"] if full else []))
    end = by_supply({name: f"{schedule(corner)['end'] * 1e9:.4f}e-9" for name, corner in corners.items()})
    detector = f"""xcnt vdd 0 ckvb ckr rstb j4 j3 j2 j1 j0 counter
xtdc vdd 0 fref ckr ckr2 cal
+ {" ".join(NODES)} 0 0 tdc""" if full else "xwcnt ckr 0 cparasitic c=20f"
    registers = f"""
* logic register inputs and their wires
{loads}
xwj4 j4 0 cparasitic c=3f
xwj3 j3 0 cparasitic c=3f
xwj2 j2 0 cparasitic c=3f
xwj1 j1 0 cparasitic c=3f
xwj0 j0 0 cparasitic c=3f
""" if full else ""
    frequency = by_supply({name: f"{corner.frequency:g}" for name, corner in corners.items()})
    rail_ic = f"* TDC line rail at the level of the short run\n.ic v(xtdc.{tdc_pairs.RAIL})={{{tdc_pairs.RAIL}0}}" if full else ""
    return f"""* tank sines at the short run's amplitude, through the coil's winding resistance
vtp tps 0 sin({{tank_mean}} {{tank_amplitude}} {frequency} 0 0 0)
vtn tns 0 sin({{tank_mean}} {{tank_amplitude}} {frequency} 0 0 180)
rtp tps tp {{coil_r}}
rtn tns tn {{coil_r}}

* Crystal every {ss.cycles}, {tt.cycles} and {ff.cycles} DCO periods at ss, tt and ff, each crossing moved
* against the tank by the sweep, which is centred on the corner's switch.
.if (vdd < 1.17)
{crystal_phase(ss)}
.elseif (vdd > 1.23)
{crystal_phase(ff)}
.else
{crystal_phase(tt)}
.endif
bxtal xs 0 v=0.6+0.4*sin(2*pi*v(phase))
xrx xs xtal 0 rppd w=1u l=3.7u

* counter reset and TDC select
vrsts rsts 0 pwl(0 0 {RESET_RELEASE * 1e9:g}n 0 {RESET_RELEASE * 1e9 + 0.03:g}n {{vdd}})
xrst rstb rsts vdd 0 sg13g2_buf_1
vcal cal 0 0

* phase detector, wired as in crevo_analog
xref vdd 0 xtal fref ref_buffer
xckv vdd 0 tp tn ckv ckvb ckv_buffer
xret vdd 0 fref ckv ckvb ckr ckr2 retime
{detector}
xwckv ckv 0 cparasitic c=15f
xwckvb ckvb 0 cparasitic c=15f
xwfref fref 0 cparasitic c=10f
xwckr ckr 0 cparasitic c=10f
xwckr2 ckr2 0 cparasitic c=5f
xwtp tp 0 cparasitic c=4f
xwtn tn 0 cparasitic c=4f
{registers}
{rail_ic}
.tran 20p {end} 0 20p
.save {saves}"""


def save_names(full=True):
    if not full:
        return ["xtal", "fref", "ckv", "ckvb", "ckr"]
    return ["xtal", "fref", "ckv", "ckvb", "ckr", "xtdc.p0", f"xtdc.p{STAGES - 1}", *COUNT_BITS, *NODES]


def rail_control(corners):
    """Control lines that settle the TDC's line rail on the sweep's first cycles at the deck's supply,
    sampled just before the second, third and fourth crystal crossings."""
    def lines(corner):
        moments = schedule(corner)["crossings"][1:1 + tdc_pairs.RAIL_SAMPLES] - 0.2e-9
        return tdc_pairs.rail_settling(f"xtdc.{tdc_pairs.RAIL}", moments, 20e-12, 20e-12)
    return f"""let supply = v(vdd)[0]
if supply < 1.17
{lines(corners["ss"])}else
if supply > 1.23
{lines(corners["ff"])}else
{lines(corners["tt"])}end
end
"""


def deck_text(corners=CORNERS, full=True):
    """The deck: a short DCO run measures the tank, and the sweep then drives the ckv_buffer like it."""
    saves = " ".join(f"v({name})" for name in save_names(full))
    first, last = DCO_RISES
    return f"""* Phase detector sweep
* Written by benches/phase_detector.py; edit the script and run it with --write.
.options method=trap klu vntol=1e-3 abstol=1e-9
.param tank_run=1 tank_amplitude=0.4 tank_mean=0.55 coil_r={coil_resistance():g} {tdc_pairs.RAIL}0={{vdd}}

vdd vdd 0 {{vdd}}

.if (tank_run == 1)
{dco_part(corners)}
.else
{sweep_part(corners, full)}
.endif

.control
* measure the tank and set the sweep's drive from it
run
let half = v(vdd)[0] / 2
meas tran dco_first when v(ckv)=$&half rise={first}
meas tran dco_last when v(ckv)=$&half rise={last}
meas tran tp_top max v(tp) from={DCO_WINDOW[0] * 1e9:g}n to={DCO_WINDOW[1] * 1e9:g}n
meas tran tp_bottom min v(tp) from={DCO_WINDOW[0] * 1e9:g}n to={DCO_WINDOW[1] * 1e9:g}n
meas tran tn_top max v(tn) from={DCO_WINDOW[0] * 1e9:g}n to={DCO_WINDOW[1] * 1e9:g}n
meas tran tn_bottom min v(tn) from={DCO_WINDOW[0] * 1e9:g}n to={DCO_WINDOW[1] * 1e9:g}n
meas tran tp_early_top max v(tp) from={DCO_EARLY[0] * 1e9:g}n to={DCO_EARLY[1] * 1e9:g}n
meas tran tp_early_bottom min v(tp) from={DCO_EARLY[0] * 1e9:g}n to={DCO_EARLY[1] * 1e9:g}n
let dco_f_ghz = {last - first} / (dco_last - dco_first) / 1e9
let tank_amplitude_v = (tp_top - tp_bottom + tn_top - tn_bottom) / 4
let tank_mean_v = (tp_top + tp_bottom + tn_top + tn_bottom) / 4
let tank_early_v = (tp_early_top - tp_early_bottom) / 2
print dco_f_ghz tank_amplitude_v tank_mean_v tank_early_v
alterparam tank_run=0
alterparam tank_amplitude=$&tank_amplitude_v
alterparam tank_mean=$&tank_mean_v
reset
{rail_control(corners) if full else ""}
* sweep
run
wrdata {WAVES} {saves}
rusage totcputime
.endc
.end
"""


def write_deck(path=DECK, corners=CORNERS, full=True):
    path.write_text(deck_text(corners, full))
    for corner in corners.values():
        times = schedule(corner)
        print(f"phase_detector: {corner.name} sweep at {corner.frequency / 1e9:g} GHz, {len(times['positions'])} positions from "
              f"{times['positions'][0] * 1e12:.1f} to {times['positions'][-1] * 1e12:.1f} ps, {times['end'] * 1e9:.1f} ns")
    print(f"phase_detector: wrote {path}")


def tank_figures(folder):
    """DCO frequency and tank amplitude that the deck's short run printed."""
    try:
        text = (Path(folder) / LOG).read_text(errors="replace")
    except OSError as error:
        raise DetectorError(f"no ngspice log: {error}") from None
    figures = {}
    for name in ("dco_f_ghz", "tank_amplitude_v", "tank_mean_v", "tank_early_v"):
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
        if not found:
            raise DetectorError(f"the log gives no {name} from the short DCO run")
        try:
            figures[name] = float(found[-1])
        except ValueError:
            raise DetectorError(f"{name} is not a number: {found[-1]}") from None
    return figures


def check_tank(figures, corner):
    """The short run's DCO must run near the sweep's frequency, with a settled swing."""
    frequency = figures["dco_f_ghz"] * 1e9
    if not abs(frequency - corner.frequency) <= DCO_TOLERANCE:
        raise DetectorError(f"the DCO code {corner.coarse}, {corner.acq} runs at {frequency / 1e9:.4f} GHz, "
                            f"more than {DCO_TOLERANCE / 1e6:g} MHz from {corner.frequency / 1e9:g} GHz")
    amplitude, early = figures["tank_amplitude_v"], figures["tank_early_v"]
    if not 0.05 < amplitude < 0.8:
        raise DetectorError(f"the tank swings {amplitude:.3f} V a side in the short DCO run")
    if abs(early - amplitude) > 0.03 * amplitude:
        raise DetectorError(f"the tank's swing still moves from {early:.3f} to {amplitude:.3f} V a side; lengthen the short DCO run")


def after(edges, moments, window):
    """For each moment, the edges inside the window that follows it."""
    return [edges[(edges > moment) & (edges < moment + window)] for moment in moments]


def stop_timing(head, tail, ckr, stop):
    """Stop line head time and delay a stage for one CKR edge. The line holds two stop edges at once
    at ss, so each CKR edge is matched with its own edge at the last stage by their order. The delay is
    None when the run ends before the edge reaches the last stage."""
    first = ckr[0]
    offset = np.searchsorted(tail, head[head > first][0])
    index = int(np.searchsorted(ckr, stop))
    start = head[head > stop][0]
    if offset + index >= len(tail):
        return start, None
    delay = (tail[offset + index] - start) / (STAGES - 1)
    if not 10e-12 < delay < 100e-12:
        raise DetectorError(f"the stop line takes {delay * 1e12:.1f} ps a stage after CKR at {stop * 1e9:.3f} ns")
    return start, delay


def tdc_ones(levels, vdd):
    """Stage outputs that the logic's register takes as one."""
    return int(np.count_nonzero(np.asarray(levels) > vdd / 2))


def midrail(levels, vdd):
    """Stage outputs that are neither level for the logic's register."""
    levels = np.asarray(levels)
    return int(np.count_nonzero((levels > MIDRAIL[0] * vdd) & (levels < MIDRAIL[1] * vdd)))


def read_captures(folder, vdd):
    """One row a swept reference edge, read at the falling FREF edge as the logic reads it: FREF and
    CKR times, launching edge, count, TDC ones and stage outputs between the rails."""
    for name in (WAVES, LOG):
        if not (Path(folder) / name).is_file():
            raise DetectorError(f"the run left no {name}")
    time, waves = lw.read_wrdata(Path(folder) / WAVES, PROBES + NODES)
    half = vdd / 2
    ckv_rise = lw.crossings(time, waves["ckv"], half)
    ckv_fall = lw.crossings(time, waves["ckv"], half, rising=False)
    if len(ckv_rise) < 100:
        raise DetectorError(f"CKV rises only {len(ckv_rise)} times")
    corner = sweep_at(vdd, 1 / float(np.mean(np.diff(ckv_rise[len(ckv_rise) // 4:]))))
    times = schedule(corner)
    if time[-1] < times["end"] - 0.1e-9:
        raise DetectorError(f"the run ends at {time[-1] * 1e9:.2f} ns, before the sweep's {times['end'] * 1e9:.2f} ns")
    fref = lw.crossings(time, waves["fref"], half)
    fref = fref[fref > times["crossings"][0]]
    fref_fall = lw.crossings(time, waves["fref"], half, rising=False)
    ckr = lw.crossings(time, waves["ckr"], half)
    head = lw.crossings(time, waves["p0"], half)
    tail = lw.crossings(time, waves[f"p{STAGES - 1}"], half, rising=False)
    if len(fref) != len(times["crossings"]):
        raise DetectorError(f"{len(fref)} FREF edges for {len(times['crossings'])} crystal cycles")

    rows, missing = [], 0
    for index, (edge, found) in enumerate(zip(fref, after(ckr, fref, CKR_WINDOW))):
        if index < LEAD:
            continue
        position = times["positions"][index - LEAD]
        if len(found) != 1:
            print(f"phase_detector: position {position * 1e12:.1f} ps has {len(found)} CKR edges")
            missing += 1
            continue
        stop = found[0]
        falling = fref_fall[fref_fall > edge]
        if not len(falling) or (index + 1 < len(fref) and falling[0] > fref[index + 1]):
            raise DetectorError(f"FREF at {edge * 1e9:.3f} ns does not fall before the next FREF edge")
        read = falling[0]
        launch = lw.launching_edges(ckv_rise, [stop], RETIME_MIN_DELAY)[0]
        levels = np.array([lw.sample(time, waves[node], [read])[0] for node in NODES[::-1]])
        ones = tdc_ones(levels, vdd)
        start, stage_delay = stop_timing(head, tail, ckr, stop)

        # Take the last capture's stage delay where the run ends before the stop edge reaches the last stage
        if stage_delay is None:
            if not rows:
                raise DetectorError(f"the stop edge of CKR at {stop * 1e9:.3f} ns does not reach the last stage")
            stage_delay = rows[-1]["stage_delay"]
        needed = min(ones + STOP_MARGIN, STAGES - 1)
        if start + stage_delay * needed > read:
            raise DetectorError(f"the stop edge reaches stage {needed} {(start + stage_delay * needed - read) * 1e12:.0f} ps "
                                f"after FREF falls at {read * 1e9:.3f} ns")
        count = lw.johnson_count([lw.sample(time, waves[bit], [read])[0] > half for bit in COUNT_BITS])
        rows.append({"position": position, "fref": edge, "ckr": stop, "launch": launch, "count": count, "ones": ones,
                     "midrail": midrail(levels, vdd), "read": read, "stage_delay": stage_delay})
    return rows, missing, ckv_rise, ckv_fall, corner


def decode(rows, ckv_rise, ckv_fall):
    """Count errors and the decoded phase against FREF, with the period in codes fitted over the sweep."""
    counts = [row["count"] for row in rows]
    launches = np.array([row["launch"] for row in rows])
    errors = lw.count_errors(ckv_fall, launches, counts)
    period = float(np.mean(np.diff(ckv_rise[len(ckv_rise) // 4:])))

    # Fit the TDC step as TDC_CAL and the tracking refinement would, from the code against the interval
    interval = np.array([row["ckr"] - row["fref"] for row in rows])
    ones = np.array([row["ones"] for row in rows], dtype=float)
    slope = np.polyfit(interval, ones, 1)[0]
    if slope <= 0:
        raise DetectorError("the TDC code does not rise with the FREF to CKR interval")
    step = 1 / slope

    # Decode as the logic does, count less fraction, in picoseconds against the FREF edge
    valid = np.array([count is not None for count in counts])
    if not valid.any():
        raise DetectorError("no capture holds a legal Johnson word")
    decoded = np.array([(count if count is not None else 0) * period - row["ones"] * step for count, row in zip(counts, rows)])
    residual = decoded - np.array([row["fref"] for row in rows])
    wrap = 10 * period
    residual = (residual - residual[valid][0] + wrap / 2) % wrap - wrap / 2
    residual -= np.mean(residual[valid])
    return errors, step, period, residual, valid


def inl(residual, valid):
    """Largest distance of the decoded phase from its mean line, in the residual's unit."""
    residual = np.asarray(residual, dtype=float)
    if not np.any(valid):
        raise DetectorError("no decoded phase to judge")
    return float(np.max(np.abs(residual[np.asarray(valid)])))


def switches(rows, period):
    """Positions midway between neighbours whose CKR moved by more than half a period."""
    interval = np.array([row["ckr"] - row["fref"] for row in rows])
    position = np.array([row["position"] for row in rows])
    jumps = np.flatnonzero(np.abs(np.diff(interval)) > period / 2)
    return [(position[jump] + position[jump + 1]) / 2 for jump in jumps]


def check_steps(rows, found):
    """Every step within NEAR of a switch must be fine, and every other step coarse at most."""
    position = np.array([row["position"] for row in rows])
    gaps = np.diff(position)
    if gaps.max() > COARSE + 1e-15:
        raise DetectorError(f"a sweep step of {gaps.max() * 1e12:.1f} ps exceeds {COARSE * 1e12:g} ps")
    for switch in found:
        near = (position[1:] > switch - NEAR) & (position[:-1] < switch + NEAR)
        if gaps[near].max() > FINE + 1e-15:
            raise DetectorError(f"the switch at {switch * 1e12:.1f} ps lies outside the fine part of the sweep; "
                                f"move the corner's switch in benches/phase_detector.py and rewrite the deck")


def measure(folder, vdd, full=True):
    if not full:
        return measure_switch(folder, vdd)
    rows, missing, ckv_rise, ckv_fall, corner = read_captures(folder, vdd)
    tank = tank_figures(folder)
    check_tank(tank, corner)
    print(f"phase_detector: {corner.name} at {corner.frequency / 1e9:g} GHz, tank {tank['tank_amplitude_v']:.3f} V a side "
          f"about {tank['tank_mean_v']:.3f} V from DCO code {corner.coarse}, {corner.acq} at {tank['dco_f_ghz']:.4f} GHz")
    if len(rows) < 10:
        raise DetectorError(f"only {len(rows)} positions have one CKR edge")
    errors, step, period, residual, valid = decode(rows, ckv_rise, ckv_fall)
    found = switches(rows, period)
    if not found:
        raise DetectorError("the sweep crosses no CKV edge")
    check_steps(rows, found)
    print(f"phase_detector: CKR moves to the next CKV edge at {', '.join(f'{value * 1e12:.1f}' for value in found)} ps")
    table = np.column_stack([[row["position"] * 1e12 for row in rows], [row["count"] if row["count"] is not None else -1 for row in rows],
                             [row["ones"] for row in rows], [(row["ckr"] - row["fref"]) * 1e12 for row in rows],
                             residual * 1e12, [row["midrail"] for row in rows]])
    np.savetxt(Path(folder) / TABLE, table, delimiter=",", comments="", fmt=["%.3f", "%d", "%d", "%.3f", "%.3f", "%d"],
               header="position_ps,count,tdc_ones,fref_to_ckr_ps,residual_ps,midrail_bits")
    midrail_rows = [row for row in rows if row["midrail"]]
    for row in midrail_rows:
        print(f"phase_detector: position {row['position'] * 1e12:.1f} ps has {row['midrail']} stage outputs between the rails "
              f"at the falling FREF edge")
    return {"inl_ps": inl(residual, valid) * 1e12, "count_errors": errors + missing,
            "midrail_bits": sum(row["midrail"] for row in rows), "midrail_positions": len(midrail_rows),
            "step_ps": step * 1e12, "points": len(rows) + missing,
            "switch_ps": found[0] * 1e12, "frequency_ghz": corner.frequency / 1e9,
            "read_after_fref_ns": float(np.median([row["read"] - row["fref"] for row in rows])) * 1e9,
            "interval_low_ps": min(row["ckr"] - row["fref"] for row in rows) * 1e12,
            "interval_high_ps": max(row["ckr"] - row["fref"] for row in rows) * 1e12}


def measure_switch(folder, vdd):
    """Switch positions of a sweep of the reference buffer, ckv_buffer and retime alone."""
    time, waves = lw.read_wrdata(Path(folder) / WAVES, ["xtal", "fref", "ckv", "ckvb", "ckr"])
    half = vdd / 2
    ckv_rise = lw.crossings(time, waves["ckv"], half)
    corner = sweep_at(vdd, 1 / float(np.mean(np.diff(ckv_rise[len(ckv_rise) // 4:]))))
    times = schedule(corner)
    fref = lw.crossings(time, waves["fref"], half)
    fref = fref[fref > times["crossings"][0]]
    ckr = lw.crossings(time, waves["ckr"], half)
    rows = []
    for index, (edge, found) in enumerate(zip(fref, after(ckr, fref, CKR_WINDOW))):
        if index >= LEAD and len(found) == 1:
            rows.append({"position": times["positions"][index - LEAD], "fref": edge, "ckr": found[0]})
    tank = tank_figures(folder)
    return {"switch_ps": [value * 1e12 for value in switches(rows, corner.period)], "rows": len(rows), **tank,
            "delay_low_ps": min(row["ckr"] - row["fref"] for row in rows) * 1e12,
            "delay_high_ps": max(row["ckr"] - row["fref"] for row in rows) * 1e12}


def main():
    arguments = sys.argv[1:]
    if arguments == ["--write"]:
        write_deck()
        return

    # Other ends of the DCO range, and the retime sweep that places the switch, for your own runs
    if len(arguments) == 3 and arguments[0] in ("--write-end", "--write-switch"):
        end = {"low": LOW_END, "high": HIGH_END}[arguments[1]]
        write_deck(Path(arguments[2]), {name: SWEEPS[name][end] for name in SWEEPS}, full=arguments[0] == "--write-end")
        return
    full = arguments != ["--switch"]
    try:
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("phase_detector: run as the phase_detector bench's post script, with SIGNOFF_DIR and SIGNOFF_VDD set")
    print(f"phase_detector: reading the {corner_name(vdd)} sweep in {folder}")
    try:
        figures = measure(folder, vdd, full)
    except (DetectorError, lw.WaveError) as error:
        sys.exit(f"phase_detector: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
