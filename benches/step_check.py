#!/usr/bin/env python3
"""Gulf time-step check: one write and one read of the macro, CI steps against 20 ps steps."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gulf import sim, stimulus, waves  # noqa: E402
from gulf.stimulus import Cycle  # noqa: E402

import macro  # noqa: E402

FINE_STEP_NS = 0.02
PLAN = [Cycle(enable=False), Cycle(enable=True, write=True, row=3, data=0xAAAA),
        Cycle(enable=True, write=True, row=4, data=0x5555), Cycle(enable=True, row=3), Cycle(enable=True, row=4)]


def figures(folder, header, netlist, code, vdd, step_ns, name):
    """Interlock gaps and access time of the short plan at one step limit."""
    text = macro.deck(header, netlist, PLAN, code, vdd, step_ns).replace("macro_waves.txt", f"{name}.txt")
    sim.run(text, folder, name)
    errors, access, gap_pre, gap_wen = macro.analyse(sim.read_table(Path(folder) / f"{name}.txt"), PLAN, vdd)
    if errors:
        raise sim.SimulationError(f"{name}: {errors} bits read wrong")
    return {"t_access_ns": access * 1e9, "wl_to_pre_b_ns": gap_pre * 1e9, "wl_to_wen_ns": gap_wen * 1e9}


def main():
    """Run in a macro run folder that signoff left: its header, netlist and trimmed code."""
    folder = Path(sys.argv[1]).resolve()
    header = (folder / "header.spice").read_text()
    netlist = str(folder / "cells.spice")
    code = int(sys.argv[2])
    vdd = float(sim.values(header.replace(".param vdd=", "vdd = "))["vdd"])
    os.chdir(folder)
    for step, name in ((stimulus.STEP_LIMIT_NS, "step_ci"), (FINE_STEP_NS, "step_fine")):
        print(f"step check: {name}, step limit {step} ns", flush=True)
        for key, value in figures(folder, header, netlist, code, vdd, step, name).items():
            print(f"{name}.{key} = {value:.4f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveError) as error:
        print(f"step check: {error}", file=sys.stderr)
        sys.exit(1)
