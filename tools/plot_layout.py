#!/usr/bin/env python3
"""Picture of the routed control logic from the flow's GDS (KLayout), captioned with its source and generator.

usage: python3 tools/plot_layout.py [--gds FILE] [--out PNG]
"""
import argparse
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/flow/results/asap7/pleat_ctrl/base/6_final.gds"
OUT = ROOT / "doc/logic_layout.png"

# Routing and cut layers only, so that the wires show above the cells' own shapes
COLOURS = {"M1": 0xc8c8c8, "M2": 0x3060d0, "M3": 0xd03030, "M4": 0x20a040, "M5": 0xe08000,
           "V1": 0x202020, "V2": 0x202020, "V3": 0x202020, "V4": 0x202020}


def flow_commit(gds):
    """The commit the flow bench wrote beside its results, which sit three levels under WORK_HOME's results/."""
    note = gds.resolve().parents[4] / "commit.txt" if len(gds.resolve().parents) > 4 else None
    return note.read_text().strip() if note and note.is_file() else "an unrecorded commit"


def render(gds, png, pixels):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    lyp = Path(os.environ.get("FLOW_HOME", "/nonexistent"), "platforms/asap7/KLayout/asap7.lyp")
    if not lyp.is_file():
        raise SystemExit(f"plot_layout: no layer properties at {lyp}")
    view.load_layer_props(str(lyp))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        words = node.name.split()  # "19 / 0 M1 drawing"
        node.visible = len(words) >= 5 and words[3] in COLOURS and words[4] == "drawing"
        if node.visible:
            node.fill_color = node.frame_color = COLOURS[words[3]]
            node.dither_pattern = 0
        view.set_layer_properties(layers, node)
        layers.next()
    view.zoom_fit()
    view.save_image(str(png), pixels, pixels)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", type=Path, default=GDS)
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--pixels", type=int, default=700)
    args = ap.parse_args()
    if not args.gds.is_file():
        print(f"plot_layout: no GDS at {args.gds} (run make flow first)", file=sys.stderr)
        return 1

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory() as tmp:
        raw = Path(tmp) / "layout.png"
        render(args.gds, raw, args.pixels)
        image = plt.imread(raw)

    fig, ax = plt.subplots(figsize=(6.0, 6.6), dpi=110)
    ax.imshow(image)
    ax.set_axis_off()
    ax.set_title("pleat_ctrl routed on ASAP7, 250 MHz (M1-M5 and vias)", fontsize=10)
    source = args.gds.resolve()
    try:
        source = source.relative_to(ROOT)
    except ValueError:
        pass
    fig.text(0.5, 0.02, f"made by tools/plot_layout.py from {source} of the flow bench on {flow_commit(args.gds)}",
             ha="center", fontsize=6)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.out)

    # A palette of 64 colours keeps the committed file small
    from PIL import Image

    Image.open(args.out).convert("RGB").quantize(64).save(args.out, optimize=True)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
