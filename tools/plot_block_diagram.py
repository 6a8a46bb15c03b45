#!/usr/bin/env python3
"""Draw doc/block_diagram.png, the block diagram of SESPA."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import FancyArrowPatch, Rectangle

BLOCKS = {
    "sespa_phases": (0.4, 4.6, 2.6, 0.9, "phi1, phi2, gain4 to\nswitch phases"),
    "sespa_bias": (7.0, 4.6, 2.6, 0.9, "20 uA to gate biases\nand vcmi"),
    "sespa_gain": (2.4, 2.6, 5.2, 1.2, "Cs1, Cx, Cf on MIM,\ntransmission gates"),
    "sespa_core": (2.4, 0.2, 5.2, 1.5, "folded-cascode ota, ncas and pcas\nboosters, switched-capacitor cmfb"),
}

ARROWS = [
    ((1.7, 4.6), (3.4, 3.8)),
    ((1.7, 4.6), (2.9, 1.7)),
    ((8.3, 4.6), (6.6, 3.8)),
    ((8.3, 4.6), (7.1, 1.7)),
    ((4.2, 2.6), (4.2, 1.7)),
    ((6.0, 1.7), (6.0, 2.6)),
    ((0.3, 3.2), (2.4, 3.2)),
    ((7.6, 3.2), (9.7, 3.2)),
]

LABELS = [
    (0.3, 3.35, "vinp, vinn", "left"),
    (9.7, 3.35, "voutp, voutn", "right"),
    (3.5, 2.1, "summing nodes", "center"),
    (6.9, 2.1, "outputs", "center"),
    (1.7, 5.65, "phi1, phi2, gain4", "center"),
    (8.3, 5.65, "ibias", "center"),
    (9.7, 0.9, "vcm", "right"),
]


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "doc/block_diagram.png"
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, (x, y, width, height, text) in BLOCKS.items():
        axes.add_patch(Rectangle((x, y), width, height, fill=False, linewidth=1.2))
        axes.text(x + width / 2, y + height * 0.68, name, ha="center", va="center",
                  fontsize=9, fontweight="bold")
        axes.text(x + width / 2, y + height * 0.3, text, ha="center", va="center", fontsize=7)
    for start, end in ARROWS:
        axes.add_patch(FancyArrowPatch(start, end, arrowstyle="-|>", mutation_scale=9,
                                       linewidth=0.8))
    axes.add_patch(FancyArrowPatch((9.7, 0.8), (7.6, 0.8), arrowstyle="-|>",
                                   mutation_scale=9, linewidth=0.8))
    for x, y, text, align in LABELS:
        axes.text(x, y, text, ha=align, va="bottom", fontsize=7)
    axes.set_xlim(0, 10)
    axes.set_ylim(0, 6)
    axes.axis("off")
    figure.tight_layout()
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
