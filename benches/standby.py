#!/usr/bin/env python3
"""Gulf standby bench: idle current, retention and wake-up of the whole macro."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gulf import column_slice, sim, stimulus, waves  # noqa: E402

ROWS = 16
BITS = 16
MIXED_ROW = 9
MIXED_WORD = 0x5555
WAKE_TOLERANCE_V = 0.002
# the reference input of column 0's SA, behind its isolating resistor (schematic column's name)
WAKE_NODE = "v(xdut.xcol0.xsa.ini)"
ROOT = Path(__file__).resolve().parent.parent

# Pin events in ns from the start: one read, then CLK stops low and EN falls with CLK stopped
# (the clock-free path to standby). CLK restarts with EN low and WE high, so a runt access
# would write. EN rises while CLK is high, the macro rewrites rows until t_wake has passed and
# reads; EN falls while CLK is high, during a read that must still run whole, and rises again
# while CLK is low. A row is then written with its inverse and read in the next cycle, then
# written back and read. The idle current is averaged 335 ns after EN falls, once the
# bitlines' read-stack nodes have settled, and ends before the pins change for the restart.
CLOCK_STOP = 50.0
EN_FALL_STOPPED = 65.0
IDLE_FROM = 400.0
IDLE_TO = 500.0
CLOCK_RESTART = 530.0
PERIOD = stimulus.PERIOD_NS
FULL = 0xFFFF


def word(row):
    return MIXED_WORD if row == MIXED_ROW else 0


def edges():
    """CLK rises and what each captures: (time, enable, write, row, data)."""
    start = CLOCK_RESTART
    plan = [(10.0, True, False, MIXED_ROW, MIXED_WORD)]
    plan += [(start, False, True, MIXED_ROW, MIXED_WORD ^ FULL)]
    plan += [(start + PERIOD, True, True, 2, 0), (start + 2 * PERIOD, True, True, 3, 0)]
    plan += [(start + 3 * PERIOD, True, False, MIXED_ROW, MIXED_WORD)]
    plan += [(start + 4 * PERIOD, True, False, 0, 0), (start + 5 * PERIOD, False, True, 0, FULL)]
    plan += [(start + 6 * PERIOD, True, True, 4, 0), (start + 7 * PERIOD, True, True, 5, 0),
             (start + 8 * PERIOD, True, False, MIXED_ROW, MIXED_WORD)]
    plan += [(start + 9 * PERIOD, True, True, MIXED_ROW, MIXED_WORD ^ FULL),
             (start + 10 * PERIOD, True, False, MIXED_ROW, MIXED_WORD ^ FULL),
             (start + 11 * PERIOD, True, True, MIXED_ROW, MIXED_WORD),
             (start + 12 * PERIOD, True, False, MIXED_ROW, MIXED_WORD)]
    plan += [(start + 13 * PERIOD, False, True, 6, FULL)]
    return plan


def en_rise_times():
    return [CLOCK_RESTART + 5.0, CLOCK_RESTART + 5 * PERIOD + 25.0]


def pulse_source(name, node, points, vdd, ohms):
    words = " ".join(f"{time:.3f}n {level * vdd:.4f}" for time, level in points)
    return [f"v{name} {name}_src 0 pwl({words})", f"r{name} {name}_src {node} {ohms}"]


def clock_points(plan):
    points = [(0.0, 0)]
    edge = stimulus.EDGE_NS
    for time, *_ in plan:
        points += [(time - edge / 2, 0), (time + edge / 2, 1), (time + PERIOD / 2 - edge / 2, 1),
                   (time + PERIOD / 2 + edge / 2, 0)]
    return points


def level_points(changes, start):
    """A PWL from (time, level) changes with real edges."""
    points = [(0.0, start)]
    level = start
    for time, new in changes:
        points += [(time, level), (time + stimulus.EDGE_NS, new)]
        level = new
    return points


def pin_changes(plan, pick):
    """Pin changes at CLK fall before each edge, from each edge's access."""
    changes, level = [], pick(plan[0])
    for time, *rest in plan[1:]:
        new = pick((time, *rest))
        if new != level:
            changes.append((time - PERIOD / 2, new))
            level = new
    return pick(plan[0]), changes


def node(bit, inner, extracted):
    return sim.column_node(f"xdut.xcol{bit}", inner, extracted)


def wake_node(extracted):
    return f"v({node(0, 'xsa.ini', extracted)})"


def deck(header, netlist, vdd, code):
    plan = edges()
    extracted = sim.column_extracted(netlist)
    stop = plan[-1][0] + PERIOD
    lines = ["* gulf standby", header.rstrip(), f".include {netlist}",
             *sim.level_includes(netlist, "gulf_column", "gulf_macro"),
             "vdd VDD 0 dc {vdd}",
             f"xdut CLK EN WE {column_slice.bus('A', 4)} {column_slice.bus('D', BITS)} TRIM0 TRIM1 TRIM2 "
             f"{column_slice.bus('Q', BITS)} VDD 0 gulf_macro"]
    lines += [f"cq{bit} Q{bit} 0 20f" for bit in range(BITS)]
    lines += pulse_source("clk", "CLK", clock_points(plan), vdd, stimulus.CLOCK_OHMS)
    rises = en_rise_times()
    en = [(EN_FALL_STOPPED, 0), (rises[0], 1), (CLOCK_RESTART + 4 * PERIOD + 5.0, 0), (rises[1], 1),
          (plan[-1][0] - 5.0, 0)]
    lines += pulse_source("en", "EN", level_points(en, 1), vdd, stimulus.PIN_OHMS)
    start, changes = pin_changes(plan, lambda edge: int(edge[2]))
    lines += pulse_source("we", "WE", level_points(changes, start), vdd, stimulus.PIN_OHMS)
    for bit in range(4):
        start, changes = pin_changes(plan, lambda edge, bit=bit: (edge[3] >> bit) & 1)
        lines += pulse_source(f"a{bit}", f"A{bit}", level_points(changes, start), vdd, stimulus.PIN_OHMS)
    for bit in range(BITS):
        start, changes = pin_changes(plan, lambda edge, bit=bit: (edge[4] >> bit) & 1)
        lines += pulse_source(f"d{bit}", f"D{bit}", level_points(changes, start), vdd, stimulus.PIN_OHMS)
    lines += column_slice.trim_sources(code, vdd)
    # worst leakage: every cell holds 0 (read stack half on) but one mixed row for the reads
    ics = []
    for row in range(ROWS):
        for bit in range(BITS):
            value = (word(row) >> bit) & 1
            ics.append(f".ic v({node(bit, f'xc{row}.q', extracted)})={value * vdd} "
                       f"v({node(bit, f'xc{row}.qb', extracted)})={(1 - value) * vdd}")
        ics.append("")
    lines += [line for line in ics if line]
    lines += [f".ic v(xdut.xcol{bit}.rbl)={vdd} v(xdut.xcol{bit}.wbl)={vdd} v(xdut.xcol{bit}.wblb)={vdd}"
              for bit in range(BITS)]
    saves = ["v(CLK)", "v(EN)", "v(xdut.sae)", wake_node(extracted), "i(vdd)"] + [f"v(Q{bit})" for bit in range(BITS)]
    checks = []
    for name, at in (("after_standby", CLOCK_RESTART - 2.0), ("end", stop - 2.0)):
        for row in range(ROWS):
            for bit in range(BITS):
                checks.append(f"meas tran {name}_{row}_{bit} find v({node(bit, f'xc{row}.q', extracted)}) at={at:.3f}n")
    cells = [f"v({node(bit, f'xc{row}.q', extracted)})" for row in range(ROWS) for bit in range(BITS)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves + cells),
              f"tran 0.05n {stop:.3f}n 0 {stimulus.STEP_LIMIT_NS}n uic",
              f"meas tran idle_current avg i(vdd) from={IDLE_FROM}n to={IDLE_TO}n",
              "wrdata standby_waves.txt " + " ".join(saves), *checks, "echo gulf_done", ".endc", ".end"]
    return "\n".join(lines) + "\n", plan, stop


def retention(found, vdd, writes):
    """Cells that lost their bit: after standby, and at the end (rows rewritten with their own word)."""
    lost = 0
    for name in ("after_standby", "end"):
        for row in range(ROWS):
            for bit in range(BITS):
                key = f"{name}_{row}_{bit}"
                if key not in found:
                    raise sim.SimulationError(f"storage check {key} was not measured")
                want = (word(row) >> bit) & 1
                lost += not abs(found[key] - want * vdd) <= 0.2 * vdd
    return lost


def read_errors(table, plan, vdd, wake=WAKE_NODE):
    """Wrong bits of the reads after each wake and of the read during which EN fell.

    The wave returned carries the wake node also under the name 'wake'.
    """
    wave = sim.columns(table, ["time", "v(xdut.sae)", wake] + [f"v(q{bit})" for bit in range(BITS)])
    wave["wake"] = wave[wake]
    time = wave["time"]
    wrong = 0
    for index, (edge, enable, write, row, data) in enumerate(plan):
        if edge < CLOCK_RESTART or not enable or write:
            continue
        start, end = edge * 1e-9, (edge + PERIOD) * 1e-9
        fired = waves.crossing(time, wave["v(xdut.sae)"], vdd / 2, True, start, end)
        for bit in range(BITS):
            got = waves.level_at(time, wave[f"v(q{bit})"], end - 0.5e-9) > vdd / 2
            wrong += fired is None or got != bool((data >> bit) & 1)
    return wrong, wave


def wake_time(wave, vdd):
    """From each EN rise to the SA's reference input within tolerance of its settled level.

    The node is the one the first column's input device sees, behind its isolating resistor, and its
    level is taken just before the wake read's CLK rise, because the sense amplifiers kick it as SAE
    rises; the read must happen, or the run fails.
    """
    time, vref = wave["time"], wave["wake"]
    reads = [edge for edge, enable, write, *_ in edges() if enable and not write]
    worst = 0.0
    for rise in en_rise_times():
        start = rise * 1e-9
        clock = next((edge for edge in reads if edge > rise), None)
        sense = None if clock is None else waves.crossing(time, wave["v(xdut.sae)"], 0.1 * vdd, True,
                                                          clock * 1e-9, time[-1])
        if sense is None:
            raise sim.SimulationError(f"no read after the EN rise at {rise} ns")
        quiet = (clock - 0.5) * 1e-9
        settled = waves.level_at(time, vref, quiet)
        inside = (time >= start) & (time <= quiet)
        far = time[inside][abs(vref[inside] - settled) > WAKE_TOLERANCE_V]
        worst = max(worst, (far[-1] - start) if len(far) else 0.0)
    return worst


def main():
    env = sim.environment()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    vdd = float(env["SIGNOFF_VDD"])
    text, plan, stop = deck(header, env["SIGNOFF_NETLIST"], vdd, column_slice.MID_CODE)
    print(f"standby: {stop:.0f} ns at {vdd} V, {env['SIGNOFF_TEMP']} C, mid code", flush=True)
    log = sim.run(text, folder, "standby", heartbeat=f"standby: transient of {stop:.0f} ns running")
    found = sim.values(log)
    if "idle_current" not in found:
        raise sim.SimulationError("idle current was not measured")
    wrong, wave = read_errors(sim.read_table(folder / "standby_waves.txt"), plan, vdd,
                              wake_node(sim.column_extracted(env["SIGNOFF_NETLIST"])))
    lost = retention(found, vdd, plan)
    print(f"i_standby_na = {-found['idle_current'] * 1e9:.4f}")
    print(f"retention_errors = {lost + wrong}")
    print(f"t_wake_ns = {wake_time(wave, vdd) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveError) as error:
        print(f"standby: {error}", file=sys.stderr)
        sys.exit(1)
