#!/usr/bin/env python3
"""Gulf trim strobe: the bench's judgement of a read against the trim FSM's sample at the next CLK rise"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gulf import column_slice, sim, stimulus, waves  # noqa: E402
from gulf.stimulus import Cycle  # noqa: E402

CODES = (2, 3)
PATTERNS = ("zeros", "ones")


def verdicts(table, cycles, vdd, extracted=False):
    """Each read's verdict as the benches judge it (after SAE falls) and as the FSM samples it (next CLK rise).

    With it, the move of the SA's reference input from SAE's 50% point to the decision.
    """
    probe = f"v({column_slice.sa_reference(extracted)})"
    column = sim.columns(table, ["time", "v(clk)", "v(q)", probe])
    reference = column[probe]
    found = []
    for read in column_slice.branch_points(table, cycles, vdd, [], extracted):
        index = next(number for number, cycle in enumerate(cycles) if cycle.enable and cycle.row == read["row"])
        start = stimulus.rise_ns(index + 1) * 1e-9
        edge = waves.crossing(column["time"], column["v(clk)"], vdd / 2, True, start - 1e-9, start + 1e-9)
        if edge is None:
            raise sim.SimulationError(f"no CLK rise after the read of row {read['row']}")
        bit = int(read["row"] == 15)
        sampled = waves.level_at(column["time"], column["v(q)"], edge)
        move = waves.level_at(column["time"], reference, read["decided_s"]) - \
            waves.level_at(column["time"], reference, read["sense_s"])
        found.append({"row": read["row"], "bench": column_slice.read_right(read["q"], bit, vdd),
                      "fsm": sampled > vdd / 2 if bit else sampled < vdd / 2, "move": move})
    return found


def main():
    env = sim.environment()
    folder = Path(env["SIGNOFF_DIR"])
    header = sim.header_at(Path(env["SIGNOFF_HEADER"]).read_text(), vdd=column_slice.TRIM_VDD,
                           temp=column_slice.TRIM_TEMP)
    netlist = env["SIGNOFF_NETLIST"]
    vdd = column_slice.TRIM_VDD
    pattern = {row: int(row == 15) for row in range(column_slice.ROWS)}

    # row 15, row 0, then one idle cycle whose CLK rise is the FSM's sample
    cycles = column_slice.read_cycles([15, 0]) + [Cycle(enable=False)]
    settled = column_slice.reference_levels(header, netlist, vdd, folder, "strobe_reference")
    extracted = sim.column_extracted(netlist)
    saves = column_slice.branch_saves([], extracted) + ["v(clk)"]
    disagreements = 0
    moves = {load: [] for load in PATTERNS}
    for load in PATTERNS:
        column_slice.LOAD_PATTERN = load
        for code in CODES:
            name = f"strobe_{load}_code{code}"
            print(f"strobe: code {code}, the other columns read all {load}", flush=True)
            text = column_slice.deck(header, netlist, cycles, pattern, code, vdd, settled[code], saves,
                                     [f"wrdata {name}.txt " + " ".join(saves)])
            sim.run(text, folder, name)
            for read in verdicts(sim.read_table(folder / f"{name}.txt"), cycles, vdd, extracted):
                disagreements += read["bench"] != read["fsm"]
                moves[load].append(read["move"])
                print(f"strobe: {load} code {code} row {read['row']}: bench "
                      f"{'right' if read['bench'] else 'wrong'}, FSM {'right' if read['fsm'] else 'wrong'}, "
                      f"reference input moved {read['move'] * 1e3:.2f} mV by the decision")
    print(f"disagreements = {disagreements}")
    for load in PATTERNS:
        print(f"reference_move_{load}_mv = {max(moves[load], key=abs) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveError) as error:
        print(f"strobe: {error}", file=sys.stderr)
        sys.exit(1)
