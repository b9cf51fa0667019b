import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

STYLE = [
    ((31, 0), "NWell", "#d8d0a0", 1.0),
    ((1, 0), "Activ", "#2f9e44", 0.8),
    ((5, 0), "GatPoly", "#e03131", 0.8),
    ((8, 0), "Metal1", "#1c7ed6", 0.45),
    ((10, 0), "Metal2", "#ae3ec9", 0.45),
    ((30, 0), "Metal3", "#f08c00", 0.6),
    ((50, 0), "Metal4", "#0ca678", 0.7),
    ((67, 0), "Metal5", "#495057", 0.7),
]


def draw(cell, path, width_inches, dpi, layers, strips=1):
    polygons = {}
    for polygon in cell.get_polygons():
        polygons.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (low_x, low_y), (high_x, high_y) = cell.bounding_box()
    span = (high_x - low_x) / strips
    height = width_inches * (high_y - low_y) / span
    figure, axes_list = plt.subplots(strips, 1, figsize=(width_inches, strips * height + 0.8), squeeze=False)
    handles = []
    for strip, axes in enumerate(axes_list[:, 0]):
        for layer, name, colour, alpha in STYLE:
            if name not in layers or layer not in polygons:
                continue
            axes.add_collection(PolyCollection(polygons[layer], facecolors=colour, edgecolors="none", alpha=alpha))
            if strip == 0:
                handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
        axes.set_xlim(low_x + strip * span, low_x + (strip + 1) * span)
        axes.set_ylim(low_y, high_y)
        axes.set_aspect("equal")
        axes.tick_params(labelsize=7)
    axes_list[-1, 0].set_xlabel("um", fontsize=7)
    axes_list[0, 0].legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    axes_list[0, 0].set_title(f"{cell.name}, {high_x - low_x:.1f} x {high_y - low_y:.1f} um "
                              "(drawn by layout/anktick_layout.py, plotted by layout/plot_layout.py)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=dpi, metadata={"Software": "layout/plot_layout.py"})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    library = gdstk.read_gds(args.gds)
    cells = {cell.name: cell for cell in library.cells}
    out = Path(args.out)
    draw(cells["vernier_stage_odd"], out / "layout_stage.png", 7, 110,
         {"NWell", "Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"})
    draw(cells["vernier_array"], out / "layout_core.png", 12, 100, {"NWell", "Activ", "Metal2", "Metal3", "Metal4", "Metal5"}, strips=4)


if __name__ == "__main__":
    main()
