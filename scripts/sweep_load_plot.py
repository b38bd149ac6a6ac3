#!/usr/bin/env python3
"""sweep_load_plot.py POINTS.csv OUT.png BENCH - the plot of make sweep-load.

Settling time (the worse of the two 1 V steps) against the next stage's sampling
capacitance, one colour a corner: transistors (extracted core) solid with dots, the model
dashed with open squares, the 40 ns limit drawn. A point with no figure (a refused step, a
crash, no line printed) is an x on the top edge with its kind beside it, never a number.
POINTS.csv is written by scripts/sweep_load.tcl (corner, cload_pf, source, settle_ns,
status). Needs matplotlib.
"""

import csv
import io
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

LIMIT_NS = 40.0
COLOURS = {"tt": "#2e7d32", "ss_hot": "#c62828", "ss_cold": "#1565c0", "ff_cold": "#6a1b9a", "ff_hot": "#ef6c00"}


def save(fig, out):
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png")
    # a 256-colour palette keeps the plot to a few tens of kB
    Image.open(buffer).convert("RGB").quantize(256).save(out, optimize=True)


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    source, out, bench = sys.argv[1:]
    with open(source, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        sys.exit(f"sweep_load_plot.py: {source} holds no point")
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    numbers = [float(row["settle_ns"]) for row in rows if row["settle_ns"]]
    top = max([LIMIT_NS * 1.25, *numbers]) * 1.15

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    failed = 0
    for corner in corners:
        colour = COLOURS.get(corner, "#444444")
        for kind, style, marker, face in (("transistors", "-", "o", colour), ("model", "--", "s", "none")):
            mine = [row for row in rows if row["corner"] == corner and row["source"] == kind]
            if not mine:
                continue
            # a failed point breaks the line: it has no number to draw
            shown = [(float(row["cload_pf"]), float(row["settle_ns"]) if row["settle_ns"] else float("nan")) for row in mine]
            if any(row["settle_ns"] for row in mine):
                ax.plot(*zip(*shown), style, marker=marker, color=colour, markerfacecolor=face, markersize=4.5, linewidth=1.2,
                        label=f"{corner}, {kind}")
            for row in mine:
                if not row["settle_ns"]:
                    # failures stack down from the top edge, one line each
                    y = top * (0.97 - 0.045 * failed)
                    failed += 1
                    ax.plot(float(row["cload_pf"]), y, "x", color=colour, markersize=6)
                    ax.annotate(f"{row['cload_pf']} pF {corner} {kind}: {row['status']}", (float(row["cload_pf"]), y), fontsize=6,
                                color=colour, xytext=(5, -2), textcoords="offset points")
    ax.axhline(LIMIT_NS, color="black", linewidth=1.0, linestyle=":")
    ax.text(0.02, LIMIT_NS, " 40 ns limit", transform=ax.get_yaxis_transform(), va="bottom", fontsize=7)
    ax.set_xlabel("next stage's sampling capacitance per output, cload (pF)")
    ax.set_ylabel("settling to 1 mV, worse step (ns)")
    what = "transistors (extracted core) and model" if bench == "model" else "transistors (extracted core); no model bench"
    ax.set_title(f"1 V step settling against load: {what}", fontsize=9)
    ax.set_ylim(0, top)
    ax.set_xlim(0, max(float(row["cload_pf"]) for row in rows) * 1.05)
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=6, ncol=2, loc="lower right")
    fig.tight_layout()
    save(fig, out)
    print(f"sweep_load_plot.py: {out} written")


if __name__ == "__main__":
    main()
