"""Phase detector sweep"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "loop"))
import loopwave as lw  # noqa: E402

STAGES = 66
DECK = Path(__file__).with_name("phase_detector.sp")
WAVES = "phase_detector.txt"
TABLE = "phase_detector.csv"
COUNT_BITS = ["j4", "j3", "j2", "j1", "j0"]
NODES = [f"d{index}" for index in range(STAGES - 1, -1, -1)]
PROBES = ["xtal", "fref", "ckv", "ckvb", "ckr", "p0", f"p{STAGES - 1}", *COUNT_BITS]

F_DCO = 3.6e9
PERIOD = 1 / F_DCO
LEAD = 2
RESET_RELEASE = 1e-9
# The crystal's first rising crossing, which the bench does not read
LEAD_IN = 0.1e-9
SPAN = 1.3 * PERIOD
COARSE = 5e-12
FINE = 2e-12
# Fine steps cover this far each side of the expected switch, which must lie within FINE_WINDOW - NEAR of it
FINE_WINDOW = 55e-12
NEAR = 40e-12
TANK_MEAN = 0.55
TANK_AMPLITUDE = 0.4
# shortest retime clock-to-output, so the CKV edge that launched a CKR edge is found
RETIME_MIN_DELAY = 40e-12
CKR_WINDOW = 1.2e-9
# A flop output is read this long after its stop edge
READ_DELAY = 0.4e-9


@dataclass(frozen=True)
class Corner:
    """Sweep of one corner, centred on switch, the crystal crossing's position in the tank's period at
    which CKR moves to the next CKV edge. A reference cycle lasts cycles DCO periods. FREF must stay
    high until the replica has ended the start pulse and low until CKR has fallen, and the crystal is
    high for high of each cycle. tail is the stop line's delay and the read after the last edge."""

    name: str
    switch: float
    cycles: int
    high: float
    tail: float

    @property
    def reference(self):
        return self.cycles * PERIOD


# Switch positions from sweeps of the retime flops alone at each corner. The reference buffer holds FREF high for
# about 1.7 ns at ss whatever the crystal's high time, so ss takes 11 DCO periods a cycle.
CORNERS = {
    "ss": Corner("ss", switch=290e-12, cycles=11, high=1.53e-9, tail=5.2e-9),
    "tt": Corner("tt", switch=14e-12, cycles=8, high=1.0e-9, tail=4.6e-9),
    "ff": Corner("ff", switch=42e-12, cycles=7, high=0.95e-9, tail=3.8e-9),
}


class DetectorError(RuntimeError):
    pass


def corner_of(vdd):
    """Sweep for a supply, with the same thresholds as the deck's .if lines."""
    if vdd < 1.17:
        return CORNERS["ss"]
    if vdd > 1.23:
        return CORNERS["ff"]
    return CORNERS["tt"]


def positions(corner):
    """Crystal crossing positions in the tank's period: fine steps near the expected switch, coarse elsewhere."""
    low, high = corner.switch - SPAN / 2, corner.switch + SPAN / 2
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


def crystal_phase(corner):
    """PWL of the crystal phase in cycles: each rising crossing at a whole cycle, each falling one
    the corner's high time later.

    Halves of unequal length move the crystal's mean away from 0.6 V, and the reference buffer's
    40 ns mean filter would drift towards it through the sweep and move every FREF edge. The run
    therefore starts just before a rising crossing, where the sine equals that mean, so the
    operating point puts the filter there."""
    times = schedule(corner)
    mean = 0.4 * (2 / np.pi) * (2 * corner.high - corner.reference) / corner.reference
    start = -1 + np.arcsin(mean / 0.4) / (2 * np.pi)
    points = [(0.0, start), (LEAD_IN, -1.0), (LEAD_IN + corner.high, -0.5)]
    for index, time in enumerate(times["crossings"]):
        points += [(time, index), (time + corner.high, index + 0.5)]
    # hold the crystal low after the last falling crossing
    points.append((times["end"], len(times["crossings"]) - 0.1))
    text = " ".join(f"{time * 1e12:.3f}p {value:.6g}" for time, value in points)
    lines, line = [], []
    for item in text.split(" "):
        line.append(item)
        if len(line) == 12:
            lines.append(" ".join(line))
            line = []
    if line:
        lines.append(" ".join(line))
    return "vphase phase 0 pwl(\n+ " + "\n+ ".join(lines) + ")"


def stop_time(corner):
    return schedule(corner)["end"]


def deck_text(corners=CORNERS):
    ss, tt, ff = corners["ss"], corners["tt"], corners["ff"]
    loads = "\n".join(f"xw{node} {node} 0 cparasitic c=3f" for node in NODES)
    saves = " ".join(f"v({name})" for name in ["xtal", "fref", "ckv", "ckvb", "ckr", "xtdc.p0", f"xtdc.p{STAGES - 1}",
                                                  *COUNT_BITS, *NODES])
    end = (f"{{vdd < 1.17 ? {stop_time(ss) * 1e9:.4f}e-9 : (vdd > 1.23 ? {stop_time(ff) * 1e9:.4f}e-9 : "
           f"{stop_time(tt) * 1e9:.4f}e-9)}}")
    return f"""* Phase detector sweep
* Written by benches/phase_detector.py; edit the script and run it with --write.
.options method=trap klu vntol=1e-3 abstol=1e-9

vdd vdd 0 {{vdd}}

* tank at {F_DCO / 1e9:g} GHz, {TANK_AMPLITUDE:g} V a side
vtp tp 0 sin({TANK_MEAN:g} {TANK_AMPLITUDE:g} {F_DCO:g} 0 0 0)
vtn tn 0 sin({TANK_MEAN:g} {TANK_AMPLITUDE:g} {F_DCO:g} 0 0 180)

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
xcnt vdd 0 ckvb ckr rstb j4 j3 j2 j1 j0 counter
xtdc vdd 0 fref ckr ckr2 cal
+ {" ".join(NODES)} 0 0 tdc
xwckv ckv 0 cparasitic c=15f
xwckvb ckvb 0 cparasitic c=15f
xwfref fref 0 cparasitic c=10f
xwckr ckr 0 cparasitic c=10f
xwckr2 ckr2 0 cparasitic c=5f
xwtp tp 0 cparasitic c=4f
xwtn tn 0 cparasitic c=4f

* logic register inputs and their wires
{loads}
xwj4 j4 0 cparasitic c=3f
xwj3 j3 0 cparasitic c=3f
xwj2 j2 0 cparasitic c=3f
xwj1 j1 0 cparasitic c=3f
xwj0 j0 0 cparasitic c=3f

.tran 20p {end} 0 20p
.save {saves}

.control
run
wrdata {WAVES} {saves}
rusage totcputime
.endc
.end
"""


def write_deck(path=DECK):
    path.write_text(deck_text())
    for corner in CORNERS.values():
        times = schedule(corner)
        print(f"phase_detector: {corner.name} sweep of {len(times['positions'])} positions from "
              f"{times['positions'][0] * 1e12:.1f} to {times['positions'][-1] * 1e12:.1f} ps, {times['end'] * 1e9:.1f} ns")
    print(f"phase_detector: wrote {path}")


def after(edges, moments, window):
    """For each moment, the edges inside the window that follows it."""
    return [edges[(edges > moment) & (edges < moment + window)] for moment in moments]


def stop_timing(head, tail, ckr, stop):
    """Stop line head time and delay a stage for one CKR edge. The line holds two stop edges at once
    at ss, so each CKR edge is matched with its own edge at the last stage by their order."""
    first = ckr[0]
    offset = np.searchsorted(tail, head[head > first][0])
    index = int(np.searchsorted(ckr, stop))
    start = head[head > stop][0]
    if offset + index >= len(tail):
        raise DetectorError(f"the stop edge of CKR at {stop * 1e9:.3f} ns does not reach the last stage")
    delay = (tail[offset + index] - start) / (STAGES - 1)
    if not 10e-12 < delay < 100e-12:
        raise DetectorError(f"the stop line takes {delay * 1e12:.1f} ps a stage after CKR at {stop * 1e9:.3f} ns")
    return start, delay


def read_captures(folder, vdd):
    """One row a swept reference edge: FREF and CKR times, launching edge, count and TDC ones."""
    corner = corner_of(vdd)
    times = schedule(corner)
    time, waves = lw.read_wrdata(Path(folder) / WAVES, PROBES + NODES)
    if time[-1] < times["end"] - 0.1e-9:
        raise DetectorError(f"the run ends at {time[-1] * 1e9:.2f} ns, before the sweep's {times['end'] * 1e9:.2f} ns")
    half = vdd / 2
    fref = lw.crossings(time, waves["fref"], half)
    fref = fref[fref > times["crossings"][0]]
    ckv_rise = lw.crossings(time, waves["ckv"], half)
    ckv_fall = lw.crossings(time, waves["ckv"], half, rising=False)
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
        launch = lw.launching_edges(ckv_rise, [stop], RETIME_MIN_DELAY)[0]
        start, stage_delay = stop_timing(head, tail, ckr, stop)
        moments = start + stage_delay * np.arange(STAGES) + READ_DELAY
        ones = sum(int(lw.sample(time, waves[f"d{stage}"], [moment])[0] > half) for stage, moment in enumerate(moments))
        count = lw.johnson_count([lw.sample(time, waves[bit], [stop + 1e-9])[0] > half for bit in COUNT_BITS])
        rows.append({"position": position, "fref": edge, "ckr": stop, "launch": launch, "count": count, "ones": ones})
    return rows, missing, ckv_rise, ckv_fall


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
    decoded = np.array([(count if count is not None else 0) * period - row["ones"] * step for count, row in zip(counts, rows)])
    residual = decoded - np.array([row["fref"] for row in rows])
    wrap = 10 * period
    residual = (residual - residual[valid][0] + wrap / 2) % wrap - wrap / 2
    residual -= np.mean(residual[valid])
    return errors, step, period, residual, valid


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


def measure(folder, vdd):
    rows, missing, ckv_rise, ckv_fall = read_captures(folder, vdd)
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
                             residual * 1e12])
    np.savetxt(Path(folder) / TABLE, table, delimiter=",", comments="", fmt=["%.3f", "%d", "%d", "%.3f", "%.3f"],
               header="position_ps,count,tdc_ones,fref_to_ckr_ps,residual_ps")
    return {"inl_ps": float(np.max(np.abs(residual[valid]))) * 1e12, "count_errors": errors + missing,
            "step_ps": step * 1e12, "points": len(rows) + missing,
            "switch_ps": found[0] * 1e12,
            "interval_low_ps": min(row["ckr"] - row["fref"] for row in rows) * 1e12,
            "interval_high_ps": max(row["ckr"] - row["fref"] for row in rows) * 1e12}


def main():
    if sys.argv[1:] == ["--write"]:
        write_deck()
        return
    try:
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("phase_detector: run as the phase_detector bench's post script, with SIGNOFF_DIR and SIGNOFF_VDD set")
    print(f"phase_detector: reading the {corner_of(vdd).name} sweep in {folder}")
    try:
        figures = measure(folder, vdd)
    except (DetectorError, lw.WaveError) as error:
        sys.exit(f"phase_detector: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
