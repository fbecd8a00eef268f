"""TDC interval pushing by part"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "loop"))
import loopwave as lw  # noqa: E402
import pushing  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import tdc_pairs  # noqa: E402

START_CHAIN = ["fref", "xtdc.start", "xtdc.fd1", "xtdc.fd2", "xtdc.fd3", "xtdc.fd4", "xtdc.si", "xtdc.sx1", "xtdc.sx2",
               "xtdc.s0"]
STOP_CHAIN = ["ckr", "xtdc.pi", "xtdc.p0"]
NODES = ["vdd", "ckv", "xtdc.s20", "xtdc.p20"] + START_CHAIN + STOP_CHAIN
PARTS = [("start replica", "fref", "xtdc.start"), ("start delay chain fd1 to fd4", "xtdc.start", "xtdc.fd4"),
         ("start mux and buffer", "xtdc.fd4", "xtdc.si"), ("start pair sx1 and sx2", "xtdc.si", "xtdc.sx2"),
         ("start line head", "xtdc.sx2", "xtdc.s0"), ("CKR slave", "launch", "ckr"),
         ("stop mux and buffer", "ckr", "xtdc.pi"), ("stop line head", "xtdc.pi", "xtdc.p0")]

# Stage flops against a DC supply: 161 pairs 2 ns apart, the start edge swept from 0 to
# 80 ps after the stop, at the corner's supply and 50 mV either side
FLOP_PAIRS = 161
FLOP_SPACING = 2e-9
FLOP_SWEEP = (0.0, 80e-12)
FLOP_SUPPLY_STEP = 0.05
WIDTH = 1e-9


class PartsError(RuntimeError):
    pass


def say(text):
    print(f"pushing_parts: {text}", flush=True)


def supply(header):
    found = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", header.read_text())
    if not found:
        raise PartsError(f"no .param vdd in {header}")
    return float(found.group(1))


def spiceinit(corner):
    """The start-up file that signoff wrote for the run that holds this corner's folder."""
    for parent in corner.resolve().parents:
        if (parent / "spice" / ".spiceinit").is_file():
            return parent / "spice" / ".spiceinit"
    raise PartsError(f"no spice/.spiceinit above {corner}")


def run_decks(decks):
    """Run each (folder, deck) with ngspice, one at a time, and fail on any error."""
    for folder, name in decks:
        with open(folder / f"{name}.log", "w") as log:
            code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
        text = (folder / f"{name}.log").read_text(errors="replace")
        if code != 0 or re.search(r"Timestep too small|simulation\(s\) aborted|^\s*Error\b", text, re.M):
            raise PartsError(f"ngspice failed on {folder / name}.sp")


def path_deck(corner, folder):
    """The model bench's TDC pushing deck with the start and stop paths' inner nodes saved."""
    env = {"SIGNOFF_HEADER": str((corner / "header.spice").resolve()), "SIGNOFF_NETLIST": str((corner / "cells.spice").resolve())}
    names = " ".join(f"v({node})" for node in NODES)
    deck = pushing.tdc_deck(env)
    deck = re.sub(r"(?m)^save .*$", f"save {names}", deck)
    deck = re.sub(r"(?m)^wrdata .*$", f"wrdata path_waves.txt {names}", deck)
    (folder / "path.sp").write_text(deck)


def path_parts(folder, vdd):
    """Delay and pushing of each part, with the supply taken at each FREF edge."""
    time, values = lw.read_wrdata(folder / "path_waves.txt", NODES)
    half = vdd / 2
    fref = lw.crossings(time, values["fref"], half, rising=True)
    fref = fref[fref > pushing.pair_starts()[1] - pushing.PAIR_SPACING / 2]
    if len(fref) != pushing.TDC_PAIRS:
        raise PartsError(f"{len(fref)} FREF edges where {pushing.TDC_PAIRS} pairs were sent")
    ckr = pushing.first_after(lw.crossings(time, values["ckr"], half, rising=True), fref)
    edges = {"fref": fref, "ckr": ckr, "launch": pushing.last_before(lw.crossings(time, values["ckv"], half, rising=True), ckr)}

    # Follow each edge down both paths, one node after the other
    for chain in (START_CHAIN, STOP_CHAIN):
        for before, node in zip(chain, chain[1:]):
            edges[node] = pushing.first_after(pushing.both_ways(time, values[node], half), edges[before])
    at = lw.sample(time, values["vdd"], fref)
    rows = [(name, edges[last] - edges[first]) for name, first, last in PARTS]
    start = edges["xtdc.s0"] - fref
    stop = edges["xtdc.p0"] - edges["launch"]
    rows += [("start path, FREF to s0", start), ("stop path, launching CKV edge to p0", stop),
             ("stop path less start path", stop - start)]
    table = [(name, np.mean(delay) * 1e12, pushing.slope(delay, at) * 1e12, "ps/V") for name, delay in rows]

    # Step over stages 0 to 20, each edge matched in direction to its own edge at stage 0
    ends = {}
    for line in ("s", "p"):
        head = edges[f"xtdc.{line}0"]
        rising = np.isin(head, lw.crossings(time, values[f"xtdc.{line}0"], half, rising=True))
        ends[line] = pushing.same_way_after(time, values[f"xtdc.{line}20"], half, head, rising) - head
    step = (ends["s"] - ends["p"]) / pushing.STAGES_FOR_STEP
    table.append(("step", np.mean(step) * 1e12, pushing.slope(step, at) / np.mean(step) * 100, "%/V"))
    return table


def flop_deck(folder, corner, vdd):
    """Two line heads into stage 0 and the next two stages, with the start swept against the stop."""
    stops = 1e-9 + FLOP_SPACING * np.arange(FLOP_PAIRS)
    starts = stops + np.linspace(*FLOP_SWEEP, FLOP_PAIRS)

    def pulses(times):
        return tdc_pairs.pulses(times, width=WIDTH, high=f"{vdd:.4f}")

    header = re.sub(r"(?m)^\.param\s+vdd\s*=.*$", f".param vdd={vdd:.4f}", (corner / "header.spice").read_text())
    (folder / "header.spice").write_text(header)
    (folder / "flop.sp").write_text(f"""* Crevo TDC stage flops against a DC supply
.include header.spice
.include {corner.resolve() / 'cells.spice'}
* rshunt and a maximum step off the 1 ps grid of the sources; at 2 ps the run stopped with
* "timestep too small" on a source edge
.options method=trap rshunt=1e12

vdd vdd 0 {{vdd}}
vstart start_src 0 pwl(
+ {pulses(starts)})
vstop stop_src 0 pwl(
+ {pulses(stops)})

* input inverters, then the line heads as in the TDC
xpa sa start_src vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna sa start_src 0 0 sg13_lv_nmos w=0.3u l=0.13u
xpb pa stop_src vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xnb pa stop_src 0 0 sg13_lv_nmos w=0.4u l=0.13u
xphs s0 sa vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnhs s0 sa 0 0 sg13_lv_nmos w=0.3u l=0.13u
xphp p0 pa vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnhp p0 pa 0 0 sg13_lv_nmos w=0.3u l=0.13u
xcs0 s0 0 cparasitic c=0.25f
xcp0 p0 0 cparasitic c=0.25f

* stage 0 and two stages, loaded by the logic register inputs
xf0 s0 p0 d0 vdd 0 tdc_rise_flop
xst1 s0 s1 p0 p1 d1 vdd 0 tdc_fall_stage
xst2 s1 s2 p1 p2 d2 vdd 0 tdc_rise_stage
xw0 d0 0 cparasitic c=3f
xw1 d1 0 cparasitic c=3f
xw2 d2 0 cparasitic c=3f

.control
tran 10p {(stops[-1] + FLOP_SPACING) * 1e9:.2f}n 0 1.7p
wrdata flop_waves.txt v(s0) v(p0) v(s1) v(p1) v(d0) v(d1)
.endc
.end
""")


def acceptance(folder, vdd):
    """Latest start edge, after the stop edge at the flop's own inputs, that each flop still reads as early."""
    time, values = lw.read_wrdata(folder / "flop_waves.txt", ["s0", "p0", "s1", "p1", "d0", "d1"])
    half = vdd / 2
    stops = 1e-9 + FLOP_SPACING * np.arange(FLOP_PAIRS)
    found = {}
    for flop, start, stop, rising in (("rising-edge flop", "s0", "p0", True), ("falling-edge flop", "s1", "p1", False)):
        start_edges = lw.crossings(time, values[start], half, rising=rising)
        stop_edges = lw.crossings(time, values[stop], half, rising=rising)
        gaps = (start_edges[np.searchsorted(start_edges, stops - 0.3e-9)] - stop_edges[np.searchsorted(stop_edges, stops)])
        reads = lw.sample(time, values["d0" if start == "s0" else "d1"], stops + 0.9e-9) > half
        order = np.argsort(gaps)
        gaps, reads = gaps[order], reads[order]
        changes = np.flatnonzero(reads != reads[0])
        if changes.size == 0 or np.any(reads[changes[0]:] == reads[0]):
            raise PartsError(f"the {flop} at {vdd:.3f} V does not switch once over the sweep")
        found[flop] = (gaps[changes[0] - 1] + gaps[changes[0]]) / 2
    return found


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: pushing_parts.py MODEL_CORNER_FOLDER OUTPUT_FOLDER")
    corner, out = Path(sys.argv[1]), Path(sys.argv[2])
    vdd = supply(corner / "header.spice")
    start_up = spiceinit(corner)

    # Run the path deck, then the flop decks
    folders = {"path": out / "path"}
    supplies = {name: vdd + offset for name, offset in
                (("low", -FLOP_SUPPLY_STEP), ("nominal", 0.0), ("high", FLOP_SUPPLY_STEP))}
    folders |= {name: out / f"flop_{name}" for name in supplies}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(start_up, folder / ".spiceinit")
    say(f"path deck of the model bench's TDC pushing deck in {folders['path']}")
    path_deck(corner, folders["path"])
    run_decks([(folders["path"], "path")])
    table = path_parts(folders["path"], vdd)
    say("stage flop decks at " + ", ".join(f"{value:.3f} V" for value in supplies.values()))
    for name, value in supplies.items():
        flop_deck(folders[name], corner, value)
    run_decks([(folders[name], "flop") for name in supplies])
    accepted = {name: acceptance(folders[name], value) for name, value in supplies.items()}

    # Print every part, then each flop's acceptance and its change per volt
    for name, mean, push, unit in table:
        print(f"{name:40s} {mean:9.2f} ps {push:9.1f} {unit}")
    for flop in accepted["nominal"]:
        change = (accepted["high"][flop] - accepted["low"][flop]) / (2 * FLOP_SUPPLY_STEP)
        print(f"{flop + ' accepts the start up to':40s} {accepted['nominal'][flop] * 1e12:9.2f} ps {change * 1e12:9.1f} ps/V")


if __name__ == "__main__":
    try:
        main()
    except (PartsError, pushing.PushingError, lw.WaveError) as error:
        print(f"pushing_parts: error: {error}", file=sys.stderr)
        sys.exit(1)
