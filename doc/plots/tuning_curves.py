"""DCO tuning curves plot"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BANDS = 32
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


def read_bands(text, source):
    """Band edges from the table that ngspice prints as 'Index f_bottom f_top'."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        if line.split() == ["Index", "f_bottom", "f_top"]:
            break
    else:
        sys.exit(f"tuning_curves: {source} prints no f_bottom and f_top table")
    bottom, top = {}, {}
    for line in lines[start + 1:]:
        match = re.match(r"^(\d+)\s+(\S+)\s+(\S+)\s*$", line.strip())
        if match:
            band = int(match.group(1))
            bottom[band], top[band] = float(match.group(2)) / 1e9, float(match.group(3)) / 1e9
        elif bottom:
            break
    if sorted(bottom) != list(range(BANDS)):
        sys.exit(f"tuning_curves: {source} gives {len(bottom)} of the {BANDS} bands")
    return [bottom[band] for band in range(BANDS)], [top[band] for band in range(BANDS)]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: tuning_curves.py SIGNOFF_OUT PNG")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    drawn = []
    for corner, colour in COLOURS.items():
        source = Path(sys.argv[1]) / "spec" / "dco" / corner / "run.log"
        if not source.is_file():
            continue
        text = source.read_text()
        bottom, top = read_bands(text, source)

        # Draw each band from all fine capacitance on to all off
        offset = {"tt": 0.0, "ss": -0.2, "ff": 0.2}[corner]
        for band in range(BANDS):
            axes.plot([band + offset] * 2, [bottom[band], top[band]], color=colour, linewidth=2,
                      label=corner if band == 0 else None)
        drawn.append(corner)
    if not drawn:
        sys.exit(f"tuning_curves: no dco run.log under {sys.argv[1]}/spec/dco")

    # Mark the range the loop needs
    axes.axhspan(3.52, 3.68, color="grey", alpha=0.2, label="3.52 to 3.68 GHz")
    axes.set_xlabel("coarse band code")
    axes.set_ylabel("DCO frequency (GHz)")
    axes.set_title("DCO bands, fine banks all on to all off, dco bench", fontsize=10)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(sys.argv[2], metadata={"Software": "doc/plots/tuning_curves.py"})
    print(f"tuning_curves: wrote {sys.argv[2]} from the dco runs at {', '.join(drawn)}")


if __name__ == "__main__":
    main()
