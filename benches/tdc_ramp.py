"""TDC half-step ramp"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "loop"))
import loopwave as lw  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tdc_pairs  # noqa: E402

STAGES = 66
DECK = Path(__file__).with_name("tdc_ramp.sp")
WAVES = "tdc_ramp.txt"
PROBES = ["fref", "ckr", "ckr2", "start", "p0", f"p{STAGES - 1}"]
NODES = [f"d{index}" for index in range(STAGES - 1, -1, -1)]

# FREF to the launching CKV edge spans one to two DCO periods at 3.52 to 3.68 GHz
PERIOD_SHORT = 1 / 3.68e9
PERIOD_LONG = 1 / 3.52e9
SPARE_STEPS = 2

# One pair a reference cycle, so that the lines draw the current that sets their filtered rail
# in the loop. FREF stays high for half the cycle and every code is read at its falling edge,
# where the logic registers the word.
REF_PERIOD = 1 / 120e6
FREF_HIGH = REF_PERIOD / 2

EDGE = 25e-12
CAL_FREF = 0.4e-9
CAL_LAUNCH = 400e-12
CAL_INTERVAL = 278e-12
CKR_LAG = 40e-12
# The replica's delay moves with the time since its data input last changed, so the ramp
# spares 40 ps at each end beyond the interval that the loop presents
MARGIN = 40e-12
# The waves are written every 50 ps, which keeps a run's file under 100 MB at ff, while the
# 10 ps maximum time step sets the codes
WAVE_STEP = 50e-12
# A code ends where this many zeros follow its ones
ZEROS = 3
# A stage output between these fractions of the supply at the read is counted as undecided
UNDECIDED = (0.2, 0.8)


@dataclass(frozen=True)
class Corner:
    """Ramp of one corner. Intervals are CKR less FREF at the sources, and times are in seconds.

    The expected step, replica delay and skew (CKR less FREF at the pins beyond the sources) place
    the ramp. CKR falls CKR_LAG after FREF, as the retimed CKR does, so the replica holds the start
    line low until the next FREF edge.
    """

    name: str
    step: float
    replica: float
    skew: float
    increment: float

    def low(self):
        return PERIOD_SHORT + self.replica - self.skew - SPARE_STEPS * self.step - MARGIN

    def high(self):
        return 2 * PERIOD_LONG + self.replica - self.skew + SPARE_STEPS * self.step + MARGIN


# The ss ramp takes 8.5 ps rather than half its step, because a 9.0 ps ramp read a step of
# exactly 18.0 ps, where the missing-code count stops
CORNERS = {
    "ss": Corner("ss", step=18.9e-12, replica=131e-12, skew=-17e-12, increment=8.5e-12),
    "tt": Corner("tt", step=12.6e-12, replica=94e-12, skew=-13e-12, increment=6.0e-12),
    "ff": Corner("ff", step=8.3e-12, replica=68e-12, skew=-10e-12, increment=4.0e-12),
}


class TdcError(RuntimeError):
    pass


def corner_of(vdd):
    """Ramp for a supply, with the same thresholds as the deck's .if lines."""
    if vdd < 1.17:
        return CORNERS["ss"]
    if vdd > 1.23:
        return CORNERS["ff"]
    return CORNERS["tt"]


def schedule(corner):
    """Source times of the CAL = 1 pair and of the ramp pairs, which a lead pair at the first
    interval precedes, one pair a reference cycle. The lead pair follows the CAL = 1 pair, not a
    ramp pair, so it is not read. Every pair is read at its falling FREF edge."""
    count = int(np.floor((corner.high() - corner.low()) / corner.increment + 1e-6)) + 1
    intervals = corner.low() + corner.increment * np.arange(count)
    cal_stop = CAL_FREF + CAL_LAUNCH + CAL_INTERVAL
    cal_end = CAL_FREF + FREF_HIGH + CKR_LAG
    paired = np.concatenate([intervals[:1], intervals])
    fref = np.round((CAL_FREF + REF_PERIOD * np.arange(1, len(paired) + 1)) * 1e13) / 1e13
    ckr = fref + paired
    reads = np.concatenate([[CAL_FREF], fref]) + FREF_HIGH
    end = np.ceil((reads[-1] + 0.2e-9) * 1e12) / 1e12
    return {"intervals": intervals, "fref": fref, "ckr": ckr, "reads": reads, "cal_stop": cal_stop,
            "cal_end": cal_end, "end": end}


def rail_moments():
    """Rail samples of the short settling run, just before the second, third and fourth pairs."""
    return CAL_FREF - 0.2e-9 + REF_PERIOD * np.arange(2, 5)


def pulses(rises, falls):
    points = ["0 0"]
    for rise, fall in zip(rises, falls):
        points.append(f"{rise * 1e12:.1f}p 0 {(rise + EDGE) * 1e12:.1f}p {{vdd}} "
                      f"{fall * 1e12:.1f}p {{vdd}} {(fall + EDGE) * 1e12:.1f}p 0")
    return "\n+ ".join(points)


def sources(corner):
    times = schedule(corner)
    fref_rise = np.concatenate([[CAL_FREF], times["fref"]])
    fref_fall = fref_rise + FREF_HIGH
    ckr_rise = np.concatenate([[CAL_FREF + CAL_LAUNCH], times["ckr"]])
    cal_off = times["cal_end"] + 0.1e-9
    return f"""vfref fref_src 0 pwl(
+ {pulses(fref_rise, fref_fall)})
vckr ckr_src 0 pwl(
+ {pulses(ckr_rise, fref_fall + CKR_LAG)})
vckr2 ckr2_src 0 pwl(
+ {pulses([times["cal_stop"]], [times["cal_end"]])})
vcal cal_src 0 pwl(0 {{vdd}} {cal_off * 1e12:.1f}p {{vdd}} {(cal_off + EDGE) * 1e12:.1f}p 0)
"""


def deck_text(corners=CORNERS):
    ss, tt, ff = corners["ss"], corners["tt"], corners["ff"]
    loads = "\n".join(f"xw{node} {node} 0 cparasitic c=3f" for node in NODES)
    return f"""* TDC half-step ramp
* Written by benches/tdc_ramp.py; edit the script and run it with --write.
* The looser vntol and abstol cut the Newton iterations by a tenth and left every code of a 40-pair
* ramp at tt unchanged. A 20 ps maximum time step moved 7 of those 40 codes, so it stays at 10 ps.
.options method=trap klu vntol=1e-3 abstol=1e-9

vdd vdd 0 {{vdd}}

* The ramp's increment and pair spacing follow the step, so each supply corner has its own sources.
.if (vdd < 1.17)
{sources(ss)}
.elseif (vdd > 1.23)
{sources(ff)}
.else
{sources(tt)}
.endif
.tran {WAVE_STEP * 1e12:.0f}p {{vdd < 1.17 ? {schedule(ss)["end"] * 1e9:.3f}e-9 : (vdd > 1.23 ? {schedule(ff)["end"] * 1e9:.3f}e-9 : {schedule(tt)["end"] * 1e9:.3f}e-9)}} 0 10p

* sources through kit inverters
xfrefa fref_b fref_src vdd 0 sg13g2_inv_1
xfrefb fref fref_b vdd 0 sg13g2_inv_2
xckra ckr_b ckr_src vdd 0 sg13g2_inv_1
xckrb ckr ckr_b vdd 0 sg13g2_inv_2
xckr2a ckr2_b ckr2_src vdd 0 sg13g2_inv_1
xckr2b ckr2 ckr2_b vdd 0 sg13g2_inv_2
xcal cal cal_src vdd 0 sg13g2_buf_1

* start dither off, so that the ramp measures the undithered TDC
xtdc vdd 0 fref ckr ckr2 cal
+ {" ".join(NODES)} 0 0 tdc

* logic register inputs and their wires
{loads}

.save v(xtdc.{tdc_pairs.RAIL}) v(fref) v(ckr) v(ckr2) v(xtdc.start) v(xtdc.p0) v(xtdc.p{STAGES - 1}) {" ".join(f"v({node})" for node in NODES)}

{tdc_pairs.rail_ic("xtdc." + tdc_pairs.RAIL)}

.control
{tdc_pairs.rail_settling("xtdc." + tdc_pairs.RAIL, rail_moments(), 20e-12, 10e-12)}run
linearize
wrdata {WAVES} v(fref) v(ckr) v(ckr2) v(xtdc.start) v(xtdc.p0) v(xtdc.p{STAGES - 1}) {" ".join(f"v({node})" for node in NODES)}
.endc
.end
"""


def write_deck(path=DECK):
    path.write_text(deck_text())
    for corner in CORNERS.values():
        times = schedule(corner)
        print(f"tdc_ramp: {corner.name} ramp of {len(times['intervals'])} pairs from "
              f"{times['intervals'][0] * 1e12:.1f} to {times['intervals'][-1] * 1e12:.1f} ps, "
              f"{times['end'] * 1e9:.1f} ns")
    print(f"tdc_ramp: wrote {path}")


def first_crossing(time, value, level, after):
    """Time of the first crossing of level in either direction after a given time."""
    rising = lw.crossings(time, value, level, rising=True)
    falling = lw.crossings(time, value, level, rising=False)
    found = np.sort(np.concatenate([rising, falling]))
    found = found[found > after]
    if not found.size:
        raise TdcError(f"no edge after {after * 1e9:.2f} ns")
    return found[0]


def thermometer(bits):
    """Ones up to the first run of ZEROS zeros, as the logic counts them, so a late stage
    above the code does not count."""
    bits = [int(bool(bit)) for bit in bits]
    for stage in range(len(bits) - ZEROS + 1):
        if not any(bits[stage:stage + ZEROS]):
            return sum(bits[:stage])
    return sum(bits)


def codes_at(time, waves, vdd, reads):
    """Thermometer codes of every stage output at each read, and how many outputs sat between
    UNDECIDED of the supply there."""
    codes, undecided = [], 0
    for moment in reads:
        levels = np.array([lw.sample(time, waves[f"d{stage}"], [moment])[0] for stage in range(STAGES)])
        undecided += int(np.count_nonzero((levels > UNDECIDED[0] * vdd) & (levels < UNDECIDED[1] * vdd)))
        codes.append(thermometer(levels > vdd / 2))
    return codes, undecided


def pin_delays(time, waves, vdd, times):
    """CKR less FREF at the pins beyond the source interval, and FREF to the replica's start edge,
    over the ramp pairs. The replica may hold its start output high from the operating point until
    the CAL = 1 pair, so that pair is left out."""
    edges = [lw.crossings(time, waves[name], vdd / 2) for name in ("fref", "ckr", "start")]
    fref, ckr, start = (found[found > times["cal_end"]] for found in edges)
    if not len(fref) == len(ckr) == len(start) == len(times["fref"]):
        raise TdcError(f"{len(fref)} FREF, {len(ckr)} CKR and {len(start)} start edges for "
                       f"{len(times['fref'])} pairs after CAL = 1; the replica must launch one start edge a pair")
    return np.median(ckr[1:] - fref[1:] - times["intervals"]), np.median(start[1:] - fref[1:])


def hits(codes):
    """Codes between the ramp's end codes, and how many ramp pairs read each."""
    codes = np.asarray(codes)
    low, high = codes.min(), codes.max()
    inner = np.arange(low + 1, high)
    counts = np.array([np.count_nonzero(codes == code) for code in inner], dtype=int)
    if not np.count_nonzero(counts):
        raise TdcError(f"the ramp reads no code between {low} and {high}")
    return inner, counts


def widths(intervals, codes):
    """Mean width of the codes that occur between the ramp's end codes, and the codes missing there."""
    _, counts = hits(codes)
    increment = (intervals[-1] - intervals[0]) / (len(intervals) - 1)
    return counts.sum() * increment / np.count_nonzero(counts), int(np.count_nonzero(counts == 0))


def monotonic_run(interval, codes, stages=STAGES):
    """First and last index of the longest span of the ramp over which the code stays inside
    the line and never falls."""
    best, first = None, None
    for index, code in enumerate(codes):
        if not 0 < code < stages:
            first = None
            continue
        if first is None or code < codes[index - 1]:
            first = index
        if best is None or interval[index] - interval[first] > interval[best[1]] - interval[best[0]]:
            best = (first, index)
    if best is None:
        raise TdcError("no TDC code lies inside the line")
    return best


def monotonic_range(interval, codes, stages=STAGES):
    first, last = monotonic_run(interval, codes, stages)
    return interval[last] - interval[first]


def read_codes(folder, vdd):
    """Codes of the ramp pairs and of the CAL = 1 pair, read at their falling FREF edges and
    counted as the logic counts them, and the stage outputs left undecided there."""
    times = schedule(corner_of(vdd))
    time, waves = lw.read_wrdata(Path(folder) / WAVES, PROBES + NODES)
    if time[-1] < times["end"] - 0.1e-9:
        raise TdcError(f"the run ends at {time[-1] * 1e9:.2f} ns, before the ramp's {times['end'] * 1e9:.2f} ns")
    codes, undecided = codes_at(time, waves, vdd, times["reads"])
    skew, replica = pin_delays(time, waves, vdd, times)
    return codes[2:], codes[0], skew, replica, undecided


def measure(folder, vdd):
    """Figures of the ramp over the interval that the loop presents, and notes on any left out.

    The range is always given. A ramp with no code between its end codes has no step, and one
    whose increment exceeds half the step can't count missing codes. A half-step ramp reads every
    code at least half a step wide, so a narrower code counts as missing.
    """
    corner = corner_of(vdd)
    intervals = schedule(corner)["intervals"]
    codes, cal_code, skew, replica, undecided = read_codes(folder, vdd)
    try:
        run = monotonic_run(intervals, codes)
    except TdcError:
        run = (0, 0)
    figures = {"range_ps": (intervals[run[1]] - intervals[run[0]]) * 1e12}
    notes = []
    try:
        step, missing = widths(intervals, codes)
    except TdcError as error:
        step = corner.step
        notes.append(f"no step or missing codes: {error}")
    else:
        figures["step_ps"] = step * 1e12
        if corner.increment > step / 2:
            notes.append(f"no missing codes: the {corner.increment * 1e12:.2f} ps increment exceeds half "
                         f"the {step * 1e12:.2f} ps step")
        else:
            figures["missing_codes"] = missing

        # Show the code that the fewest pairs read, and its neighbours
        inner, counts = hits(codes)
        fewest = int(np.argmin(counts))
        figures |= {"fewest_hits": int(counts[fewest]), "fewest_code": int(inner[fewest])}
        around = range(max(fewest - 1, 0), min(fewest + 2, len(inner)))
        print(f"tdc_ramp: code {inner[fewest]} has the fewest pairs, and codes {inner[around[0]]} to "
              f"{inner[around[-1]]} have {', '.join(str(counts[index]) for index in around)}")

    # Check that the ramp covers the loop's interval
    need = (PERIOD_SHORT + replica - SPARE_STEPS * step, 2 * PERIOD_LONG + replica + SPARE_STEPS * step)
    pins = (intervals[0] + skew, intervals[-1] + skew)
    if pins[0] > need[0] or pins[1] < need[1]:
        raise TdcError(f"the ramp spans {pins[0] * 1e12:.1f} to {pins[1] * 1e12:.1f} ps at the pins, "
                       f"short of the {need[0] * 1e12:.1f} to {need[1] * 1e12:.1f} ps that the loop presents")
    figures |= {"undecided_outputs": undecided, "cal_code": cal_code, "code_low": codes[0], "code_high": codes[-1],
                "increment_ps": corner.increment * 1e12, "replica_ps": replica * 1e12,
                "span_low_ps": pins[0] * 1e12, "span_high_ps": pins[1] * 1e12}
    return figures, notes


def main():
    if sys.argv[1:] == ["--write"]:
        write_deck()
        return
    try:
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("tdc_ramp: run as the tdc bench's post script, with SIGNOFF_DIR and SIGNOFF_VDD set")
    print(f"tdc_ramp: reading the {corner_of(vdd).name} ramp in {folder}")
    try:
        figures, notes = measure(folder, vdd)
    except (TdcError, lw.WaveError) as error:
        sys.exit(f"tdc_ramp: {error}")
    for note in notes:
        print(f"tdc_ramp: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
