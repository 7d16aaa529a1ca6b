#!/usr/bin/env python3
"""Gulf read-window bench"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gulf import column_slice, sim, waves  # noqa: E402

ONE_ROW = 8
ZERO_ROW = 7


def main():
    env = sim.environment()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = env["SIGNOFF_NETLIST"]
    vdd = float(env["SIGNOFF_VDD"])

    # trim on rows 0 and 15 at the trim condition
    print(f"window: trimming at {column_slice.TRIM_VDD} V, {column_slice.TRIM_TEMP} C on rows 0 and 15", flush=True)
    trimmed = column_slice.trim(header, netlist, folder)
    print(f"trim: passing codes {trimmed['passing']}, '0' {trimmed['v_zero']:.4f} V, '1' {trimmed['v_one']:.4f} V")
    if trimmed["code"] is None:
        raise sim.SimulationError(f"trim failed: passing codes {trimmed['passing']}")
    code = trimmed["code"]
    print(f"trim_code = {code}")

    # read the held '1' under the hottest leakage, then a '0', with the offset source at zero
    pattern = {row: int(row == ONE_ROW) for row in range(column_slice.ROWS)}
    cycles = column_slice.read_cycles([ONE_ROW, ZERO_ROW])
    print(f"window: reading rows {ONE_ROW} and {ZERO_ROW} at {vdd} V, {env['SIGNOFF_TEMP']} C", flush=True)
    settled = column_slice.reference_levels(header, netlist, vdd, folder, "window_reference")
    state = column_slice.branch_nets(netlist)
    saves = column_slice.branch_saves(state)
    text = column_slice.deck(header, netlist, cycles, pattern, code, vdd, settled[code], saves,
                             ["wrdata window_slice.txt " + " ".join(saves)], column_slice.REFERENCE_INPUT)
    sim.run(text, folder, "window_slice")
    reads = column_slice.branch_points(sim.read_table(folder / "window_slice.txt"), cycles, vdd, state)
    for read in reads:
        bit = pattern[read["row"]]
        if not column_slice.read_right(read["q"], bit, vdd):
            raise sim.SimulationError(f"row {read['row']} read {read['q']:.3f} V at its decision, not its bit {bit}")

    # search the series offset of each read until it reads wrong
    margins = {}
    for read in reads:
        bit = pattern[read["row"]]
        estimate = read["gap"] if bit else -read["gap"]
        name = f"window_margin_{bit}"
        print(f"window: margin of the '{bit}' read, row {read['row']}, about {estimate * 1e3:.1f} mV", flush=True)
        log = sim.run(column_slice.margin_deck(header, netlist, code, vdd, read, bit, estimate), folder, name)
        margins[bit] = column_slice.margin_from_log(log, bit, vdd, name)

    # the mid code sits this far above the trimmed one
    mid_shift = settled[column_slice.MID_CODE] - settled[code]
    one = next(read for read in reads if read["row"] == ONE_ROW)
    zero = next(read for read in reads if read["row"] == ZERO_ROW)
    print(f"rbl_one_v = {one['rbl']:.5f}")
    print(f"rbl_zero_v = {zero['rbl']:.5f}")
    print(f"vref_v = {one['vref']:.5f}")
    print(f"high_mv = {margins[1] * 1e3:.3f}")
    print(f"low_mv = {margins[0] * 1e3:.3f}")
    print(f"untrimmed_high_mv = {(margins[1] - mid_shift) * 1e3:.3f}")
    print(f"untrimmed_low_mv = {(margins[0] + mid_shift) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveError) as error:
        print(f"window: {error}", file=sys.stderr)
        sys.exit(1)
