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
    trimmed = column_slice.die_trim(header, netlist, folder)
    print(f"trim: passing codes {trimmed['passing']}, '0' {trimmed['v_zero']:.4f} V, '1' {trimmed['v_one']:.4f} V")
    if trimmed["code"] is None:
        raise sim.SimulationError(f"trim failed: passing codes {trimmed['passing']}")
    code = trimmed["code"]
    print(f"trim_code = {code}")

    # read the held '1' under the hottest leakage, then a '0', and search their margins
    print(f"window: reading rows {ONE_ROW} and {ZERO_ROW} at {vdd} V, {env['SIGNOFF_TEMP']} C; the other "
          f"{column_slice.LOAD_COLUMNS} columns read all {column_slice.LOAD_PATTERN}", flush=True)
    found = column_slice.read_margins(header, netlist, vdd, folder, code, ONE_ROW, ZERO_ROW, "window")
    margins, settled = found["margins"], found["settled"]

    # the mid code sits this far above the trimmed one
    mid_shift = settled[column_slice.MID_CODE] - settled[code]
    print(f"rbl_one_v = {found['one']['rbl']:.5f}")
    print(f"rbl_zero_v = {found['zero']['rbl']:.5f}")
    print(f"vref_v = {found['one']['vref']:.5f}")
    print(f"gap_high_mv = {found['one']['gap_sense'] * 1e3:.3f}")
    print(f"gap_low_mv = {-found['zero']['gap_sense'] * 1e3:.3f}")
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
