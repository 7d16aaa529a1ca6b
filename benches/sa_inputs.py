#!/usr/bin/env python3
"""Picture of the sense amplifier's two inputs, doc/sa_inputs.png"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gulf import sim, stimulus, waves  # noqa: E402

RUN = "build/signoff/gulf.sim.window/spec/window/tt_temp_85_vdd_0.8"
# each panel: 3.5 ns from 1 ns before SAE rises, 0 to 1 V; one database unit is 1 ps or 1 mV
BEFORE_NS = 1.0
SPAN_NS = 3.5
PANEL_GAP = 1000
TRACES = [("v(xcol.rbl)", "RBL", 0x1f5fbf), ("v(vsense)", "SA reference input", 0xc03020),
          ("v(sae)", "SAE", 0x909090)]
READS = [(0, "'1' read, row 8"), (1, "'0' read, row 7")]


def path(points, width=6):
    return db.Path([db.Point(int(x), int(y)) for x, y in points], width)


def main(run, png):
    table = sim.read_table(Path(run) / "window_slice.txt")
    column = sim.columns(table, ["time"] + [name for name, _, _ in TRACES])
    time = column["time"]
    layout = db.Layout()
    layout.dbu = 1
    top = layout.create_cell("sa_inputs")
    frame = layout.layer(1, 0)
    text = layout.layer(2, 0)
    layers = [layout.layer(10 + index, 0) for index in range(len(TRACES))]
    width = int(SPAN_NS * 1000)

    # draw one panel a read, time from SAE's rise
    for panel, (index, title) in enumerate(READS):
        start = stimulus.rise_ns(index) * 1e-9
        rise = waves.crossing(time, column["v(sae)"], 0.1 * column["v(sae)"].max(), True, start)
        if rise is None:
            raise sim.SimulationError(f"{run}: SAE never rose on read {index}")
        left = panel * (width + PANEL_GAP)
        for box in [(left, -1, left + width, 1), (left, 999, left + width, 1001), (left - 1, 0, left + 1, 1000),
                    (left + width - 1, 0, left + width + 1, 1000)]:
            top.shapes(frame).insert(db.Box(*box))
        for tick in range(1, 5):
            top.shapes(frame).insert(db.Box(left, tick * 200 - 1, left + 60, tick * 200 + 1))
            top.shapes(text).insert(db.Text(f"{tick * 0.2:.1f} V", db.Trans(left + 80, tick * 200)))
        for tick in range(int(SPAN_NS / 0.5) + 1):
            x = left + tick * 500
            top.shapes(frame).insert(db.Box(x - 1, 0, x + 1, 40))
            top.shapes(text).insert(db.Text(f"{tick * 0.5 - BEFORE_NS:+.1f}", db.Trans(x, -80)))
        top.shapes(text).insert(db.Text(f"{title}, ns from SAE", db.Trans(left + 200, 1080)))
        inside = (time >= rise - BEFORE_NS * 1e-9) & (time <= rise + (SPAN_NS - BEFORE_NS) * 1e-9)
        for layer, (name, _, _) in zip(layers, TRACES):
            x = left + (time[inside] - rise + BEFORE_NS * 1e-9) * 1e12
            top.shapes(layer).insert(path(zip(x, column[name][inside] * 1000)))

    # name the traces and the run below the panels
    for slot, (name, label, _) in enumerate(TRACES):
        top.shapes(text).insert(db.Text(label, db.Trans(slot * 2400, -300)))
        top.shapes(layers[slot]).insert(path([(slot * 2400 - 500, -300), (slot * 2400 - 100, -300)], 20))
    top.shapes(text).insert(db.Text(f"window bench, {Path(run).name}; made by benches/sa_inputs.py",
                                    db.Trans(0, -500)))

    # render with one colour a trace
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("default-text-size", "0.06")
    view.set_config("text-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    view.show_layout(layout, False)
    for layer, color in [(frame, 0x000000), (text, 0x000000)] + \
            [(layer, trace[2]) for layer, trace in zip(layers, TRACES)]:
        info = layout.get_info(layer)
        node = lay.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@1"
        node.frame_color = color
        node.fill_color = color
        node.dither_pattern = 0
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(db.DBox(-300, -650, 2 * width + PANEL_GAP + 300, 1200))
    view.save_image(png, 1200, 340)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB) from {run}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else RUN, sys.argv[2] if len(sys.argv) > 2 else "doc/sa_inputs.png")
    except (sim.SimulationError, waves.WaveError) as error:
        print(f"sa_inputs: {error}", file=sys.stderr)
        sys.exit(1)
