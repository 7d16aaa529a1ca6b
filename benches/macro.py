#!/usr/bin/env python3
"""Gulf macro bench: trim, write and read the pattern, report errors and access time."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gulf import column_slice, sim, stimulus, waves  # noqa: E402
from gulf.stimulus import Cycle, checkerboard  # noqa: E402

ROWS = 16
BITS = 16
INVERSE_ROWS = (15, 0, 5, 10)
Q_LOAD_FF = 20
ROOT = Path(__file__).resolve().parent.parent


def cycles():
    """Standby, checkerboard written and read on all rows, inverse written and read on four."""
    plan = [Cycle(enable=False)]
    plan += [Cycle(enable=True, write=True, row=row, data=checkerboard(row)) for row in range(ROWS)]
    plan += [Cycle(enable=True, row=row) for row in range(ROWS)]
    plan += [Cycle(enable=True, write=True, row=row, data=checkerboard(row) ^ 0xFFFF) for row in INVERSE_ROWS]
    plan += [Cycle(enable=True, row=row) for row in INVERSE_ROWS]
    return plan


def expected_words(plan):
    """What each read must return: the last word written to its row."""
    stored, expected = {}, {}
    for index, cycle in enumerate(plan):
        if cycle.enable and cycle.write:
            stored[cycle.row] = cycle.data
        elif cycle.enable:
            expected[index] = stored.get(cycle.row)
    return expected, stored


def stored_before(plan, index):
    """Every row's word just before cycle index."""
    stored = {}
    for cycle in plan[:index]:
        if cycle.enable and cycle.write:
            stored[cycle.row] = cycle.data
    return stored


def cell(bit, row, extracted=False):
    return sim.column_node(f"xdut.xcol{bit}", f"xc{row}.q", extracted)


def checks(plan):
    """Instants to check every storage node: before the first read and before the reads of the inverse."""
    first_read = next(i for i, c in enumerate(plan) if c.enable and not c.write)
    second = len(plan) - len(INVERSE_ROWS)
    return [first_read, second]


def deck(header, netlist, plan, code, vdd, step_limit_ns=stimulus.STEP_LIMIT_NS):
    stop = stimulus.stop_ns(plan)
    extracted = sim.column_extracted(netlist)
    lines = ["* gulf macro", header.rstrip(), f".include {netlist}",
             *sim.level_includes(netlist, "gulf_column", "gulf_macro"),
             "* power-up ramp: an operating point of 256 cells and the flops can fail or sit metastable",
             "vdd VDD 0 pwl(0 0 4n {vdd})",
             f"xdut CLK EN WE {column_slice.bus('A', 4)} {column_slice.bus('D', BITS)} TRIM0 TRIM1 TRIM2 "
             f"{column_slice.bus('Q', BITS)} VDD 0 gulf_macro"]
    lines += [f"cq{bit} Q{bit} 0 {Q_LOAD_FF}f" for bit in range(BITS)]
    lines += stimulus.sources(plan, vdd)
    lines += column_slice.trim_sources(code, vdd)
    saves = ["v(CLK)", "v(xdut.sae)", "v(xdut.pre_b)", "v(xdut.wen)"]
    saves += [f"v(xdut.wwl{row})" for row in range(ROWS)] + [f"v(xdut.rwl{row})" for row in range(ROWS)]
    saves += [f"v(Q{bit})" for bit in range(BITS)]
    measures = []
    for index in checks(plan):
        at = (stimulus.rise_ns(index) - 1) * 1e-9
        for row in range(ROWS):
            for bit in range(BITS):
                measures.append(f"meas tran c{index}_{row}_{bit} find v({cell(bit, row, extracted)}) at={at:.4e}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves + [f"v({cell(bit, row, extracted)})" for row in range(ROWS) for bit in range(BITS)]),
              f"tran 0.05n {stop:.3f}n 0 {step_limit_ns}n", "wrdata macro_waves.txt " + " ".join(saves), *measures,
              "echo gulf_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_storage(found, plan, vdd):
    """Every cell holds the last word written to its row, at each check instant; else the run is void."""
    for index in checks(plan):
        stored = stored_before(plan, index)
        for row in range(ROWS):
            for bit in range(BITS):
                name = f"c{index}_{row}_{bit}"
                if name not in found:
                    raise sim.SimulationError(f"storage check {name} was not measured")
                want = (stored[row] >> bit) & 1
                if not abs(found[name] - want * vdd) <= 0.2 * vdd:
                    raise sim.SimulationError(f"before cycle {index}: row {row} bit {bit} holds "
                                              f"{found[name]:.3f} V, written {want}")


def analyse(table, plan, vdd):
    """Bit errors, access time and the interlock gaps of every access."""
    wave = sim.columns(table, ["time", "v(clk)", "v(xdut.sae)", "v(xdut.pre_b)", "v(xdut.wen)"] +
                       [f"v(xdut.{kind}{row})" for kind in ("wwl", "rwl") for row in range(ROWS)] +
                       [f"v(q{bit})" for bit in range(BITS)])
    time = wave["time"]
    expected, _ = expected_words(plan)
    errors, access, wl_to_pre, wl_to_wen = 0, [], [], []
    previous = None
    for index, cycle in enumerate(plan):
        if not cycle.enable:
            continue
        start = stimulus.rise_ns(index) * 1e-9
        end = start + stimulus.PERIOD_NS * 1e-9
        clock = waves.crossing(time, wave["v(clk)"], vdd / 2, True, start - 1e-9, end)
        if clock is None:
            raise sim.SimulationError(f"cycle {index}: CLK never rose")
        line = wave[f"v(xdut.{'wwl' if cycle.write else 'rwl'}{cycle.row})"]
        wl_up = waves.crossing(time, line, vdd / 2, True, start - 1e-9, end)
        wl_low = waves.crossing(time, line, 0.1 * vdd, False, wl_up, end) if wl_up else None
        pre_low = waves.crossing(time, wave["v(xdut.pre_b)"], 0.9 * vdd, False, wl_up, end) if wl_up else None
        if wl_low is None or pre_low is None:
            raise sim.SimulationError(f"cycle {index}: no wordline pulse or no precharge after it")
        wl_to_pre.append(pre_low - wl_low)
        if cycle.write:
            wen_low = waves.crossing(time, wave["v(xdut.wen)"], 0.9 * vdd, False, wl_up, end)
            if wen_low is None:
                raise sim.SimulationError(f"cycle {index}: WEN never fell")
            wl_to_wen.append(wen_low - wl_low)
            continue
        want = expected[index]
        fired = waves.crossing(time, wave["v(xdut.sae)"], vdd / 2, True, start, end)
        for bit in range(BITS):
            bit_want = (want >> bit) & 1
            q = wave[f"v(q{bit})"]
            got = waves.level_at(time, q, end - 0.5e-9) > vdd / 2
            if fired is None or got != bool(bit_want):
                errors += 1
                continue
            if previous is not None and ((previous >> bit) & 1) != bit_want:
                edge = waves.crossing(time, q, vdd / 2, bool(bit_want), clock, end)
                access.append((edge - clock) if edge else stimulus.PERIOD_NS * 1e-9)
        previous = want
    return errors, max(access) if access else None, min(wl_to_pre), min(wl_to_wen)


def main():
    env = sim.environment()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    vdd = float(env["SIGNOFF_VDD"])
    print(f"macro: trimming on a column slice at {column_slice.TRIM_VDD} V, {column_slice.TRIM_TEMP} C", flush=True)
    trimmed = column_slice.die_trim(header, env["SIGNOFF_NETLIST"], folder)
    print(f"trim: passing codes {trimmed['passing']}, '0' {trimmed['v_zero']:.4f} V, '1' {trimmed['v_one']:.4f} V")
    if trimmed["code"] is None:
        raise sim.SimulationError(f"trim failed: passing codes {trimmed['passing']}")
    print(f"trim_code = {trimmed['code']}")
    plan = cycles()
    print(f"macro: {len(plan)} cycles at {vdd} V, {env['SIGNOFF_TEMP']} C", flush=True)
    text = sim.run(deck(header, env["SIGNOFF_NETLIST"], plan, trimmed["code"], vdd), folder, "macro", minutes=55,
                   heartbeat=f"macro: transient of {len(plan)} cycles at {vdd} V running")
    check_storage(sim.values(text), plan, vdd)
    errors, access, gap_pre, gap_wen = analyse(sim.read_table(folder / "macro_waves.txt"), plan, vdd)
    print(f"bit_errors = {errors}")
    if access is not None:
        print(f"t_access_ns = {access * 1e9:.4f}")
    print(f"wl_to_pre_b_ns = {gap_pre * 1e9:.4f}")
    print(f"wl_to_wen_ns = {gap_wen * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveError) as error:
        print(f"macro: {error}", file=sys.stderr)
        sys.exit(1)
