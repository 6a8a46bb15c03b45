#!/usr/bin/env python3
"""Draw doc/block_diagram.png, the block diagram of SESPA."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import FancyArrowPatch, Rectangle

# name: x, y, width, height, function
BLOCKS = {
    "sespa_phases": (0.9, 6.3, 3.0, 1.1, "switch phases from phi1, phi2\nand gain4"),
    "sespa_bias": (8.1, 6.3, 3.0, 1.1, "gate biases and vcmi\nfrom 20 uA"),
    "sespa_gain": (2.6, 3.9, 6.8, 1.3, "Cs1, Cx and Cf on MIM per side,\ntransmission-gate switches"),
}
CORE = (1.8, 0.6, 8.8, 2.5)
LEAVES = {
    "sespa_boost_pcas": (2.1, 0.9, 1.9, 1.2, "booster of the\nPMOS cascodes"),
    "sespa_ota": (4.3, 0.9, 2.4, 1.2, "folded cascode,\nNMOS input"),
    "sespa_boost_ncas": (7.0, 0.9, 1.9, 1.2, "booster of the\nNMOS cascodes"),
    "sespa_cmfb": (9.1, 0.9, 1.3, 1.2, "switched-\ncapacitor\nCMFB"),
}

# polylines ending in an arrow head, and the label of each: x, y, text, alignment
WIRES = [
    ([(2.4, 8.3), (2.4, 7.4)], (2.5, 7.9, "phi1, phi2, gain4", "left")),
    ([(9.6, 8.3), (9.6, 7.4)], (9.7, 7.9, "ibias", "left")),
    ([(6.0, 8.3), (6.0, 5.2)], (6.1, 7.9, "vinp, vinn", "left")),
    ([(3.2, 6.3), (3.2, 5.2)], (3.3, 5.75, "p1e, p1, p1x, p2, p2x, g1\nand complements", "left")),
    ([(1.3, 6.3), (1.3, 2.5), (1.8, 2.5)], (1.2, 4.4, "p1, p2\nand\ncomplements", "right")),
    ([(8.8, 6.3), (8.8, 5.2)], (8.7, 5.75, "vcmi", "right")),
    ([(10.8, 6.3), (10.8, 2.5), (10.6, 2.5)],
     (10.9, 4.4, "vtail\nvpsrc\nvnsnk\nvcasn\nvcasp", "left")),
    ([(4.6, 3.9), (4.6, 3.1)], (4.7, 3.5, "sump, sumn", "left")),
    ([(7.4, 3.1), (7.4, 3.9)], (7.5, 3.5, "voutp, voutn", "left")),
    ([(10.6, 1.5), (12.2, 1.5)], (12.2, 1.65, "voutp, voutn", "right")),
    ([(9.6, 0.0), (9.6, 0.6)], (9.7, 0.15, "vcm", "left")),
]


def box(axes, x, y, width, height, name, text, weight):
    axes.add_patch(Rectangle((x, y), width, height, fill=False, linewidth=1.2))
    axes.text(x + width / 2, y + height * 0.72, name, ha="center", va="center",
              fontsize=8 if weight == "bold" else 6.5, fontweight=weight)
    axes.text(x + width / 2, y + height * 0.32, text, ha="center", va="center", fontsize=6.5)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "doc/block_diagram.png"
    figure, axes = plt.subplots(figsize=(7.2, 5.0), dpi=100)
    for name, (x, y, width, height, text) in BLOCKS.items():
        box(axes, x, y, width, height, name, text, "bold")

    x, y, width, height = CORE
    axes.add_patch(Rectangle((x, y), width, height, fill=False, linewidth=1.4))
    axes.text(x + 0.15, y + height - 0.2, "sespa_core (drawn)", ha="left", va="center",
              fontsize=8, fontweight="bold")
    for name, (x, y, width, height, text) in LEAVES.items():
        box(axes, x, y, width, height, name, text, "normal")

    for points, (x, y, text, align) in WIRES:
        for start, end in zip(points[:-2], points[1:-1]):
            axes.plot([start[0], end[0]], [start[1], end[1]], color="black", linewidth=0.8)
        axes.add_patch(FancyArrowPatch(points[-2], points[-1], arrowstyle="-|>",
                                       mutation_scale=9, linewidth=0.8,
                                       shrinkA=0, shrinkB=0))
        axes.text(x, y, text, ha=align, va="center", fontsize=6.5)

    axes.set_xlim(0, 12.4)
    axes.set_ylim(0, 8.4)
    axes.axis("off")
    figure.tight_layout()
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
