#!/usr/bin/env python3
"""Gulf read-window bench: trim on rows 0 and 15, window on other rows, less the in-situ sense offset."""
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

    print(f"window: trimming at {column_slice.TRIM_VDD} V, {column_slice.TRIM_TEMP} C on rows 0 and 15", flush=True)
    trimmed = column_slice.trim(header, netlist, folder)
    print(f"trim: passing codes {trimmed['passing']}, '0' {trimmed['v_zero']:.4f} V, '1' {trimmed['v_one']:.4f} V")
    if trimmed["code"] is None:
        raise sim.SimulationError(f"trim failed: passing codes {trimmed['passing']}")
    code = trimmed["code"]
    print(f"trim_code = {code}")

    # hottest leakage for the held '1': every other cell of the column holds 0
    pattern = {row: int(row == ONE_ROW) for row in range(column_slice.ROWS)}
    cycles = column_slice.read_cycles([ONE_ROW, ZERO_ROW])
    print(f"window: reading rows {ONE_ROW} and {ZERO_ROW} at {vdd} V, {env['SIGNOFF_TEMP']} C", flush=True)
    settled = column_slice.reference_levels(header, netlist, vdd, folder, "window_reference")
    text = column_slice.deck(header, netlist, cycles, pattern, code, vdd, settled[code], column_slice.SLICE_SAVES,
                             ["wrdata window_slice.txt " + " ".join(column_slice.SLICE_SAVES)])
    sim.run(text, folder, "window_slice")
    reads = column_slice.levels_at_sense(sim.read_table(folder / "window_slice.txt"), cycles, vdd, pattern)
    one = next(read for read in reads if read["row"] == ONE_ROW)
    zero = next(read for read in reads if read["row"] == ZERO_ROW)
    if not one["q"] or zero["q"]:
        print(f"window: read back {int(one['q'])} from row {ONE_ROW} and {int(zero['q'])} from row {ZERO_ROW}")

    offset = column_slice.sense_offset(header, netlist, pattern, code, vdd, settled[code], folder, "window_offset")
    mid_shift = settled[column_slice.MID_CODE] - settled[code]

    print(f"rbl_one_v = {one['rbl']:.5f}")
    print(f"rbl_zero_v = {zero['rbl']:.5f}")
    print(f"vref_v = {one['vref']:.5f}")
    print(f"offset_mv = {offset * 1e3:.3f}")
    print(f"high_mv = {(one['rbl'] - one['vref'] - offset) * 1e3:.3f}")
    print(f"low_mv = {(zero['vref'] - zero['rbl'] + offset) * 1e3:.3f}")
    print(f"untrimmed_high_mv = {(one['rbl'] - one['vref'] - mid_shift - offset) * 1e3:.3f}")
    print(f"untrimmed_low_mv = {(zero['vref'] + mid_shift - zero['rbl'] + offset) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveError) as error:
        print(f"window: {error}", file=sys.stderr)
        sys.exit(1)
