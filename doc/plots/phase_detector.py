"""Phase detector transfer plot"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_rows(source):
    if not source.is_file():
        sys.exit(f"phase_detector: no {source}; run the phase_detector bench at tt first")
    with open(source) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"phase_detector: {source} has no positions")
    return rows


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: phase_detector.py SIGNOFF_OUT PNG")
    folder = Path(sys.argv[1]) / "spec" / "phase_detector" / "tt"
    rows = read_rows(folder / "phase_detector.csv")
    position = [float(row["position_ps"]) for row in rows]
    interval = [float(row["fref_to_ckr_ps"]) for row in rows]
    residual = [float(row["residual_ps"]) for row in rows]
    ones = [int(row["tdc_ones"]) for row in rows]

    # Draw the TDC code and the interval over the residual
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(position, ones, ".", color="tab:blue", markersize=3, label="TDC ones")
    top.set_ylabel("TDC ones")
    right = top.twinx()
    right.plot(position, interval, "-", color="tab:grey", linewidth=0.8, label="FREF to CKR")
    right.set_ylabel("FREF to CKR (ps)")
    bottom.plot(position, residual, ".-", color="black", markersize=3, linewidth=0.5)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("decoded phase less FREF (ps)")
    bottom.set_xlabel("crystal crossing in the DCO period (ps)")
    top.set_title("Crevo phase detector at tt, FREF swept against CKV at the worst end of the range", fontsize=10)
    figure.tight_layout()
    figure.savefig(sys.argv[2], metadata={"Software": "doc/plots/phase_detector.py"})
    print(f"phase_detector: wrote {sys.argv[2]} from {folder}")


if __name__ == "__main__":
    main()
