"""Lock transient plot"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

T_V_PS = 1e12 / (30.1 * 120e6)


def read_rows(source):
    if not source.is_file():
        sys.exit(f"lock_transient: no {source}; run 'make loop' first")
    with open(source) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"lock_transient: {source} has no cycles")
    return rows


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: lock_transient.py SIGNOFF_OUT PNG")
    folder = Path(sys.argv[1]) / "spec" / "loop" / "tt"
    rows = read_rows(folder / "loop_cycles.csv")
    edges = read_rows(folder / "loop_edges.csv")
    cycle = [int(row["cycle"]) for row in rows]
    error = [float(row["phase_error_cycles"]) * T_V_PS for row in rows]
    track = [int(row["tracking_code"]) for row in rows]
    edge_cycle = [int(row["cycle"]) for row in edges]
    edge_error = [float(row["edge_phase_error_cycles"]) * T_V_PS for row in edges]

    # Draw both phase errors over the tracking code
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.step(cycle, error, where="post", color="tab:blue", label="logic's phase error")
    top.plot(edge_cycle, edge_error, ".", color="black", markersize=3, label="from FREF and CKV edges, about its final mean")
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    top.legend(fontsize=7)
    bottom.step(cycle, track, where="post", color="tab:red")
    bottom.set_ylabel("tracking code")
    bottom.set_xlabel("reference cycle")
    top.set_title("Crevo lock transient at tt, FCW 30.1, settling run of the loop bench", fontsize=10)
    figure.tight_layout()
    figure.savefig(sys.argv[2], metadata={"Software": "doc/plots/lock_transient.py"})
    print(f"lock_transient: wrote {sys.argv[2]} from {folder}")


if __name__ == "__main__":
    main()
