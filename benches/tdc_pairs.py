"""TDC step over one to two DCO periods"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "loop"))
import loopwave as lw  # noqa: E402

STAGES = 66
DECK = Path(__file__).with_name("tdc_pairs.sp")
WAVES = "tdc_codes.txt"

# One warm-up pair, a ramp of FREF to CKR intervals at the sources over one to two DCO
# periods and the replica's clock-to-output at every corner, then one pair with CAL = 1.
# Pairs come at the reference rate, so that the lines draw the current that sets their
# filtered rail in the loop, and each is read at its falling FREF edge, as the logic reads it.
RAMP = 12
FIRST = 2e-9
SPACING = 1 / 120e6
WIDTH = SPACING / 2
READ = WIDTH
EDGE = 25e-12
LOW = 250e-12
HIGH = 800e-12
CAL_INTERVAL = 278e-12
CAL_LAUNCH = 400e-12

# The model bench's copy of the deck adds three pairs with CAL = 0 after the CAL pair, at the
# CAL pair's launch so that the replica sees the same history: the start dither at 0, DITHER0
# alone and DITHER1 alone. Each bit's start delay is the change of the FREF to fd4 delay.
DITHER_WORDS = (0, 1, 2)

# The deck with dither ends once the last pair's start edge has left fd4, since no figure reads
# the rest of that reference cycle.
DITHER_TAIL = 2e-9

# The settling run takes a 40 ps maximum step, which sets no code or edge time and halves that
# run's CPU. Against a 13.8 ps step the settled rail moved by 0.4 and 0.9 mV at tt and ss in the
# deck with dither, and by 2.4, 2.2 and 0.1 mV at tt, ss and ff in the bench's deck, whose step and
# range stayed the same.
SETTLING_STEP = 40e-12


# The lines' rail settles over about 15 reference cycles from its operating point at VDD. A
# short run of the same pairs samples it before three pair starts, one pair apart, and the
# geometric decay through those samples gives the settled level for the .ic of the main run.
RAIL = "vline"
RAIL_SAMPLES = 3


class TdcError(RuntimeError):
    pass


def rail_ic(node):
    """The .ic of the TDC's line rail at a node path, at a level that rail_settling sets."""
    return f".param {RAIL}0={{vdd}}\n.ic v({node})={{{RAIL}0}}"


def rail_settling(node, moments, step, max_step, before="", after=""):
    """Control lines that run the deck to the last of the sample moments, take the settled rail
    level from the samples, and reset the deck with its .ic at that level. The lines before and
    after change the deck for the short run and back."""
    lines = ["* Settle the line rail: a short run from the operating point, then the .ic at the settled level"]
    lines += [before + "reset"] if before else []
    lines += [f"tran {step * 1e12:.4g}p {(moments[-1] + 0.1e-9) * 1e9:.4f}n 0 {max_step * 1e12:.4g}p"]
    for index, moment in enumerate(moments):
        lines.append(f"meas tran rail_{index} find v({node}) at={moment * 1e9:.4f}n")
    lines += ["let rail_bend = rail_0 + rail_2 - 2 * rail_1",
              f"let {RAIL}_settled = (rail_0 * rail_2 - rail_1 * rail_1) / rail_bend",
              f"print {RAIL}_settled rail_0 rail_1 rail_2",
              f"alterparam {RAIL}0 = $&{RAIL}_settled", after + "reset"]
    return "\n".join(lines) + "\n"


def rail_level(text, vdd):
    """The settled rail level that a deck printed, which must lie below VDD and above half of it."""
    found = re.findall(rf"(?m)^\s*{RAIL}_settled\s*=\s*(\S+)", text)
    try:
        level = float(found[-1])
    except (IndexError, ValueError):
        raise TdcError("the TDC deck gives no settled rail level") from None
    if not vdd / 2 < level < vdd:
        raise TdcError(f"the TDC rail settles at {level:.4f} V with VDD at {vdd} V")
    return level


def rail_moments():
    """Sample moments of the rail, just before the second, third and fourth pairs."""
    return FIRST - 0.2e-9 + SPACING * np.arange(1, RAIL_SAMPLES + 1)


def intervals():
    return LOW + (HIGH - LOW) * np.arange(RAMP) / (RAMP - 1)


def starts(dither=False):
    return FIRST + SPACING * np.arange(RAMP + 2 + (len(DITHER_WORDS) if dither else 0))


def pulses(rises, width=WIDTH, high="{vdd}"):
    points = ["0 0"]
    for rise in rises:
        points.append(f"{rise * 1e12:.1f}p 0 {(rise + EDGE) * 1e12:.1f}p {high} "
                      f"{(rise + width) * 1e12:.1f}p {high} {(rise + width + EDGE) * 1e12:.1f}p 0")
    return "\n+ ".join(points)


def level(times, rising=True):
    """A pwl source that steps at each of the given times, alternately up and down."""
    points = ["0 0"] if rising else ["0 {vdd}"]
    for index, moment in enumerate(times):
        low, high = ("0", "{vdd}") if (index % 2 == 0) == rising else ("{vdd}", "0")
        points.append(f"{moment * 1e12:.1f}p {low} {(moment + EDGE) * 1e12:.1f}p {high}")
    return " ".join(points)


def deck_text(dither=False):
    """The bench deck, or with dither the model bench's copy that also measures the start dither."""
    fref = starts(dither)
    launches = [[LOW], intervals(), [CAL_LAUNCH]] + ([[CAL_LAUNCH] * len(DITHER_WORDS)] if dither else [])
    ckr = fref + np.concatenate(launches)
    ckr2 = ckr + CAL_INTERVAL
    cal = fref[RAMP + 1] - 0.5e-9
    nodes = [f"d{index}" for index in range(STAGES - 1, -1, -1)]
    stop = fref[-1] + SPACING
    if dither:
        extra = fref[RAMP + 2:]
        title = "* TDC step and range over one to two DCO periods, and the start delay of each dither bit"
        stop = fref[-1] + DITHER_TAIL
        cal_source = level([cal, extra[0] - 0.5e-9])
        bit_sources = "\n".join(
            f"vdither{bit} dither{bit} 0 pwl({level([moment - 0.5e-9, moment + 1.5e-9])})"
            for bit in (1, 0) for word, moment in zip(DITHER_WORDS, extra) if word >> bit & 1)
        pins = "dither1 dither0"
        measures = ["let half = v(vdd)[0] / 2"]
        for word, moment in zip(DITHER_WORDS, extra):
            at = (moment - 0.2e-9) * 1e12
            measures.append(f"meas tran start_{word} trig v(fref) val=$&half rise=1 td={at:.1f}p "
                            f"targ v(xtdc.fd4) val=$&half rise=1 td={at:.1f}p")
        for bit in (0, 1):
            measures.append(f"let dither_{bit}_ps = (start_{1 << bit} - start_0) * 1e12")
        measures.append("print dither_0_ps dither_1_ps")
        measures = "\n".join(measures) + "\n"
    else:
        title = "* TDC step and range over one to two DCO periods"
        cal_source = level([cal])
        bit_sources = "* start dither off, so that the bench measures the undithered TDC"
        pins = "0 0"
        measures = ""
    text = f"""{title}
* Written by benches/tdc_pairs.py; edit the script and run it with --write.
* KLU solves this deck about a tenth faster than the default solver
.options method=trap klu

vdd vdd 0 {{vdd}}

* FREF, CKR and CKR2 pairs through kit inverters
vfref fref_src 0 pwl(
+ {pulses(fref)})
vckr ckr_src 0 pwl(
+ {pulses(ckr)})
vckr2 ckr2_src 0 pwl(
+ {pulses(ckr2)})
xfrefa fref_b fref_src vdd 0 sg13g2_inv_1
xfrefb fref fref_b vdd 0 sg13g2_inv_2
xckra ckr_b ckr_src vdd 0 sg13g2_inv_1
xckrb ckr ckr_b vdd 0 sg13g2_inv_2
xckr2a ckr2_b ckr2_src vdd 0 sg13g2_inv_1
xckr2b ckr2 ckr2_b vdd 0 sg13g2_inv_2

* CAL = 1 for the last pair of the ramp only
vcal cal_src 0 pwl({cal_source})
xcal cal cal_src vdd 0 sg13g2_buf_1

{bit_sources}
xtdc vdd 0 fref ckr ckr2 cal
+ {" ".join(nodes)} {pins} tdc

* logic register inputs and their wires
{chr(10).join(f"xw{node} {node} 0 cparasitic c=3f" for node in nodes)}

{rail_ic("xtdc." + RAIL)}

.control
{rail_settling("xtdc." + RAIL, rail_moments(), 100e-12, SETTLING_STEP)}tran 100p {stop * 1e9:.1f}n 0 13.8p
{measures}linearize
wrdata {WAVES} {" ".join(f"v({node})" for node in nodes)}
.endc
.end
"""
    return text


def write_deck(path=DECK):
    """Write the bench deck for the sources above."""
    path.write_text(deck_text())
    print(f"tdc_pairs: wrote {path}")


def dither_delays(text):
    """Start delay of each dither bit in ps, from the output of the deck with dither."""
    delays = {}
    for bit in (0, 1):
        found = re.findall(rf"(?m)^\s*dither_{bit}_ps\s*=\s*(\S+)", text)
        try:
            delays[bit] = float(found[-1])
        except (IndexError, ValueError):
            raise TdcError(f"the TDC deck gives no start delay for dither bit {bit}") from None
    return delays


def fitted_step(interval, codes, stages=STAGES, least=6):
    """TDC step from a straight-line fit of code against interval, leaving out codes at either end."""
    interval, codes = np.asarray(interval, dtype=float), np.asarray(codes, dtype=float)
    inside = (codes > 0) & (codes < stages)
    if interval.shape != codes.shape or np.count_nonzero(inside) < least:
        raise TdcError(f"only {np.count_nonzero(inside)} of {codes.size} TDC codes lie inside the line, {least} are needed")
    slope = np.polyfit(interval[inside], codes[inside], 1)[0]
    if not slope > 0:
        raise TdcError("the TDC code does not grow with the interval")
    return 1 / slope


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
    """Codes of the ramp pairs and of the CAL = 1 pair, counted as the logic counts them."""
    nodes = [f"d{index}" for index in range(STAGES - 1, -1, -1)]
    time, waves = lw.read_wrdata(Path(folder) / WAVES, nodes)
    codes = [sum(int(lw.sample(time, waves[node], [moment])[0] > vdd / 2) for node in nodes)
             for moment in starts() + READ]
    return codes[1:-1], codes[-1]


def analyse(folder, vdd):
    """Step fitted over the longest monotonic span of the ramp, and that span as the range."""
    codes, cal_code = read_codes(folder, vdd)

    # Read a line whose every code sits at an end as a range of zero, since it resolves no interval
    try:
        first, last = monotonic_run(intervals(), codes)
    except TdcError as error:
        print(f"tdc_pairs: {error}, codes {sorted(set(codes))}", file=sys.stderr)
        return {"range_ps": 0.0, "cal_code": cal_code}
    figures = {"range_ps": (intervals()[last] - intervals()[first]) * 1e12,
               "cal_code": cal_code, "code_low": codes[first], "code_high": codes[last]}

    # Give the range even where too few codes leave no step to fit, since a broken line reads a short range
    span = slice(first, last + 1)
    try:
        figures["step_ps"] = fitted_step(intervals()[span], codes[span]) * 1e12
    except TdcError as error:
        print(f"tdc_pairs: no step_ps: {error}", file=sys.stderr)
    return figures


def main():
    if sys.argv[1:] == ["--write"]:
        write_deck()
        return
    try:
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("tdc_pairs: run as the tdc bench's post script, with SIGNOFF_DIR and SIGNOFF_VDD set")
    try:
        figures = analyse(folder, vdd)
    except (TdcError, lw.WaveError) as error:
        sys.exit(f"tdc_pairs: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
