#!/usr/bin/env python3
"""Gulf read-error model bench"""
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gulf import column_slice, model, sim, stimulus, waves  # noqa: E402

ONE_ROW = 8
ZERO_ROW = 7
ROWS = column_slice.ROWS
COPIES = 16
# each copy's own input difference halved from the reach down to the resolution, all copies in one
# transient a step; the reach leaves a faulty amplifier's offset still measured
OFFSET_REACH = 0.12
OFFSET_RESOLUTION = 0.002
OFFSET_HALVINGS = int(np.ceil(np.log2(2 * OFFSET_REACH / OFFSET_RESOLUTION)))
AC_HZ = 1e6
SAE_EDGE_NS = 0.1
# near its offset the amplifier resolves slowly, so each step runs long
OFFSET_SETTLE_NS = 5
SAE_OHMS = 200
# the read port's law on RBL levels this far apart, up past VDD where the precharge's release leaves RBL,
# and on RWL levels a twentieth of VDD apart; a grid twice as fine moved the '0' level by 0.1 mV
LAW_RBL_STEP = 0.05
LAW_RWL_STEPS = 20
# the '0' bitline is stepped from this long before the earlier of precharge release and wordline rise
LEAD_NS = 0.3
# an amplifier deck's step costs a fraction of a slice margin step, so it searches four times finer
AMPLIFIER_RESOLUTION = 0.001
# what the timing deck saves: the nets the idle column and the amplifier decks replay, and VREF
TIMING_NETS = ["SAE", "VREF", "PRE_B", f"RWL{ONE_ROW}", f"RWL{ZERO_ROW}"]
PATTERN = {row: int(row == ONE_ROW) for row in range(ROWS)}


def decision_saves(extracted):
    """SAE, RBL, the SA's reference input and outputs, VREF: what a column's decision is read from."""
    return ["v(sae)", "v(xcol.rbl)"] + [f"v({column_slice.node(inner, extracted)})" for inner in
                                        ("xsa.ini", "xsa.op", "xsa.on")] + ["v(vref)"]


# the bitline on each copy's input: as the reference input, a resistor onto a capacitor, so both carry
# the amplifier's kick alike
INPUT_OHMS = 100e3
Q_LOAD_FF = 20


def mismatch_header(header):
    """The corner's header with the kit's mismatch sections, so that copies of a block differ."""
    text, count = re.subn(r"(?m)^(\.lib \S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \w+?)(?<!_mismatch)$",
                          r"\1_mismatch", header)
    if count == 0 and "_mismatch" not in header:
        raise sim.SimulationError("header: no corner library to give its mismatch section")
    return text


def rbl_levels(vdd):
    """RBL levels of the read port's law and capacitance, from 0 to a step past VDD."""
    return [round(index * LAW_RBL_STEP, 4) for index in range(int(round(vdd / LAW_RBL_STEP)) + 2)]


def rwl_levels(vdd):
    """RWL levels of the read port's law, from 0 to VDD."""
    return [vdd * index / LAW_RWL_STEPS for index in range(LAW_RWL_STEPS + 1)]


def pattern_lines(pattern, vdd, extracted, kind=".ic"):
    """Each cell of the column set to its bit."""
    return [f"{kind} v({column_slice.cell_node(row, 'q', extracted)})={pattern[row] * vdd} "
            f"v({column_slice.cell_node(row, 'qb', extracted)})={(1 - pattern[row]) * vdd}" for row in range(ROWS)]


def read_port_deck(header, netlist, vdd, vref):
    """One cell's leakage, and the drawn column's RBL capacitance and read current against RBL's level.

    The column holds the read's pattern with precharge and SAE off. The capacitance is an ac at each
    RBL level with every wordline low; the read current is a DC sweep of RBL and the '0' row's read
    wordline, so the other cells' leakage is in it too.
    """
    extracted = sim.column_extracted(netlist)
    wordlines = ["0"] * (2 * ROWS)
    wordlines[ROWS + ZERO_ROW] = "RWLC"
    levels, gates = rbl_levels(vdd), rwl_levels(vdd)
    lines = ["* gulf model: read port and RBL", header.rstrip(), f".include {netlist}",
             *sim.level_includes(netlist, "gulf_column"), "vdd VDD 0 dc {vdd}",
             # a lone cell holding 0, its read wordline low: one cell's leakage onto a high RBL
             "xbc 0 0 VDD VDD RBLB VDD 0 gulf_bitcell", f"vrblb RBLB 0 dc {vdd}",
             f".nodeset v(xbc.q)=0 v(xbc.qb)={vdd}",
             f"xcol {' '.join(wordlines)} VDD 0 0 0 VREFC QC VDD 0 gulf_column", f"cq QC 0 {Q_LOAD_FF}f",
             f"vref VREFC 0 dc {vref:.5f}", "vrwl RWLC 0 dc 0", f"vrbl xcol.rbl 0 dc {vdd} ac 1",
             *pattern_lines(PATTERN, vdd, extracted, ".nodeset")]
    control = [".control", "op", "let ileak = -i(vrblb)", "echo i_leak = $&ileak"]
    for index, level in enumerate(levels):
        control += [f"alter vrbl dc = {level:.4f}", f"ac lin 1 {AC_HZ:.0f} {AC_HZ:.0f}",
                    f"let crbl = -imag(i(vrbl)) / (2 * pi * {AC_HZ:.0f})", f"echo c_rbl{index} = $&crbl"]
    control += ["set wr_singlescale", "set wr_vecnames",
                f"dc vrbl 0 {levels[-1]:.4f} {LAW_RBL_STEP:.4f} vrwl 0 {gates[-1]:.4f} {gates[1]:.5f}",
                "wrdata model_read_law.txt i(vrbl)", "echo gulf_done", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_port(text, table, vdd):
    """i_leak, RBL's capacitance at each level and the read current on the RBL and RWL grid, from the read port deck.

    The sweep's current flows out of RBL into the source, so it is taken with its sign turned.
    """
    found = sim.values(text)
    levels, gates = rbl_levels(vdd), rwl_levels(vdd)
    names = ["i_leak"] + [f"c_rbl{index}" for index in range(len(levels))]
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise sim.SimulationError(f"model_read_port: {', '.join(missing)} not measured")
    farads = [found[f"c_rbl{index}"] for index in range(len(levels))]
    if not all(value > 0 for value in farads):
        raise sim.SimulationError(f"model_read_port: RBL capacitance not positive at every level: {farads}")
    column = sim.columns(table, ["v-sweep", "i(vrbl)"])
    swept, current = column["v-sweep"], column["i(vrbl)"]
    if len(swept) != len(levels) * len(gates):
        raise sim.SimulationError(f"model_read_port: the sweep holds {len(swept)} points, not "
                                  f"{len(levels)} RBL levels at each of {len(gates)} RWL levels")
    if np.max(np.abs(swept - np.tile(levels, len(gates)))) > 1e-6:
        raise sim.SimulationError("model_read_port: the sweep's RBL levels are not the deck's")
    amps = (-current).reshape(len(gates), len(levels))
    return {"i_leak": found["i_leak"], "capacitance": {"rbl": levels, "farads": farads},
            "current": {"rbl": levels, "rwl": gates, "amps": amps.tolist()}}


def read_current_deck(header, netlist, vdd):
    """Copies of the cell's read port, each its own mismatch draw, at half the swing."""
    lines = ["* gulf model: read current spread", mismatch_header(header).rstrip(), f".include {netlist}",
             "vdd VDD 0 dc {vdd}", f"vrwl RWLC 0 dc {vdd}"]
    for copy in range(COPIES):
        lines += [f"xbc{copy} 0 RWLC VDD VDD RBL{copy} VDD 0 gulf_bitcell", f"vrbl{copy} RBL{copy} 0 dc {vdd / 2}",
                  f".nodeset v(xbc{copy}.q)=0 v(xbc{copy}.qb)={vdd}"]
    lines += [".control", "op"] + [f"echo iread{copy} = $&i(vrbl{copy})" for copy in range(COPIES)]
    return "\n".join(lines + ["echo gulf_done", ".endc", ".end"]) + "\n"


def offset_deck(header, netlist, vdd, vref, stop_ns, c_rbl):
    """Copies of the sense amplifier, each its own draw, each deciding its own input difference.

    Each copy's RBL input sits on the column's capacitance behind a resistor, as its reference input INI
    does, so both take the amplifier's kick as on a read. Each step's operating point settles both inputs.
    The first two steps put every copy at the ends of the reach; the rest halve each copy's bracket
    between its last difference read 0 and its first read 1.
    """
    lines = ["* gulf model: sense offset", mismatch_header(header).rstrip(), f".include {netlist}",
             "vdd VDD 0 dc {vdd}", f"vbase BASE 0 dc {vref:.5f}",
             f"vsae sae_src 0 pwl(0 0 0.5n 0 {0.5 + SAE_EDGE_NS:.3f}n {vdd})", f"rsae sae_src SAE {SAE_OHMS}"]
    for copy in range(COPIES):
        lines += [f"xsa{copy} INP{copy} BASE SAE Q{copy} VDD 0 gulf_sa", f"cq{copy} Q{copy} 0 {Q_LOAD_FF}f",
                  f"vdiff{copy} DIFF{copy} BASE dc 0", f"rinp{copy} DIFF{copy} INP{copy} {INPUT_OHMS:.0f}",
                  f"cinp{copy} INP{copy} 0 {c_rbl:.4e}"]
    judge = f"{(stop_ns - 0.1) * 1e-9:.4e}"

    # shell variables, since each transient makes a new plot that the vectors of the last one leave
    control = [".control"] + [f"set low{copy} = {-OFFSET_REACH:.5f}" for copy in range(COPIES)]
    control += [f"set high{copy} = {OFFSET_REACH:.5f}" for copy in range(COPIES)]
    for step in range(2 + OFFSET_HALVINGS):
        for copy in range(COPIES):
            if step < 2:
                middle = f"{(1 if step else -1) * OFFSET_REACH:.5f}"
            else:
                middle = f"($low{copy} + $high{copy}) / 2"
            control += [f"let applied = {middle}", f"set applied{copy} = $&applied",
                        f"alter vdiff{copy} dc = $applied{copy}"]
        control.append(f"tran 0.01n {stop_ns:.3f}n 0 0.05n")
        for copy in range(COPIES):
            control += [f"meas tran q{step}_{copy} find v(Q{copy}) at={judge}",
                        f"echo offset{step}_{copy} = $applied{copy}"]
            if step >= 2:
                control += [f"if q{step}_{copy} > {vdd / 2:.4f}", f"set high{copy} = $applied{copy}", "else",
                            f"set low{copy} = $applied{copy}", "end"]
    return "\n".join(lines + control + ["echo gulf_done", ".endc", ".end"]) + "\n"


def replayed(table, nets, start, stop):
    """PWL knots of each net from the slice between start and stop, times from start."""
    column = sim.columns(table, ["time"] + [f"v({net.lower()})" for net in nets])
    time = column["time"]
    inside = (time > start) & (time < stop)
    knots = {}
    for net in nets:
        wave = column[f"v({net.lower()})"]
        times = np.concatenate(([start], time[inside], [stop]))
        values = np.interp(times, time, wave)
        knots[net] = column_slice.thinned(times - start, values)
    return knots


def timing_deck(header, netlist, cycles, code, vdd, vref, nodesets):
    """The slice with RBL held at VDD by a source, so that no read develops: control, decoder, sense delay
    and reference run on their real loads, the column's and the other 15 amplifiers' among them."""
    saves = [f"v({net.lower()})" for net in TIMING_NETS]
    return column_slice.deck(header, netlist, cycles, PATTERN, code, vdd, vref, saves,
                             [f"wrdata model_timing.txt {' '.join(saves)}"], nodesets=nodesets,
                             extra=[f"vhold xcol.rbl 0 dc {vdd}"])


def read_timing(table, cycles, vdd):
    """Each read's instants in the timing deck and VREF at its sense time, keyed by the bit read.

    The branch is taken just before SAE starts to rise, the sense time at SAE's 50% point, and the
    decision where the slice judges Q, just after SAE has fallen through a tenth of VDD.
    """
    column = sim.columns(table, ["time"] + [f"v({net.lower()})" for net in TIMING_NETS])
    time, sae = column["time"], column["v(sae)"]
    found = {}
    for index, cycle, start, end in column_slice.read_windows(cycles):
        rise = waves.crossing(time, sae, 0.02 * vdd, True, start, end)
        sense = waves.crossing(time, sae, vdd / 2, True, start, end)
        closed = None if sense is None else \
            waves.crossing(time, sae, column_slice.RAIL_FRACTION * vdd, False, sense, end)
        wordline = waves.crossing(time, column[f"v(rwl{cycle.row})"], vdd / 2, True, start, end)
        release = waves.crossing(time, column["v(pre_b)"], vdd / 2, True, start, end)
        if None in (rise, sense, closed, wordline, release):
            raise sim.SimulationError(f"model_timing: cycle {index}: RWL{cycle.row}, PRE_B or SAE misses an edge")
        found[int(cycle.row == ONE_ROW)] = {
            "start": start, "end": end, "release": release, "wordline": wordline,
            "branch": rise - column_slice.BRANCH_LEAD_NS * 1e-9, "sense": sense,
            "decision": closed + column_slice.JUDGE_LAG_NS * 1e-9, "vref": waves.level_at(time, column["v(vref)"], sense)}
    if set(found) != {0, 1}:
        raise sim.SimulationError("model_timing: not one read of each bit")
    return found


def idle_deck(header, netlist, vdd, vref, knots, stop):
    """The drawn column alone with every cell holding 1, precharge and the two read wordlines replayed from
    the timing deck, SAE low: RBL with no cell reading and no amplifier deciding."""
    extracted = sim.column_extracted(netlist)
    wordlines = ["0"] * ROWS + [f"RWL{row}" if row in (ONE_ROW, ZERO_ROW) else "0" for row in range(ROWS)]
    lines = ["* gulf model: idle column", header.rstrip(), f".include {netlist}",
             *sim.level_includes(netlist, "gulf_column"), "vdd VDD 0 dc {vdd}",
             f"xcol {' '.join(wordlines)} PRE_B 0 0 0 VREFC QC VDD 0 gulf_column", f"cq QC 0 {Q_LOAD_FF}f",
             f"vref VREFC 0 dc {vref:.5f}"]
    for net, (times, values) in knots.items():
        lines += column_slice.replay_source(net, times, values)
    lines += pattern_lines({row: 1 for row in range(ROWS)}, vdd, extracted)
    lines += [f".ic v(xcol.rbl)={vdd} v(xcol.wbl)={vdd} v(xcol.wblb)={vdd}", ".control", "save v(xcol.rbl)",
              "set wr_singlescale", "set wr_vecnames", f"tran 0.05n {stop * 1e9:.3f}n 0 {stimulus.STEP_LIMIT_NS}n",
              "wrdata model_idle.txt v(xcol.rbl)", "echo gulf_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def amplifier_deck(header, netlist, vdd, bit, level, law, knots, stop, estimate):
    """The drawn column's amplifier deciding a bitline that the model drives, its offset searched.

    Every wordline is low, so no cell reads. RBL starts at the model's level at the branch, on the
    column's own capacitance; on a '0' read a current source on RBL draws the read port's DC current at
    RBL's level. SAE and VREF replay the timing deck. As in the slice's margin decks, INI has no
    initial condition, so each step's operating point settles it through the isolating resistor to
    VREF less the offset. The first transient, at no offset, writes the waves; the output latch
    starts against the bit, so a read that does not decide fails.
    """
    extracted = sim.column_extracted(netlist)
    saves = decision_saves(extracted)
    lines = ["* gulf model: the amplifier deciding", header.rstrip(), f".include {netlist}",
             *sim.level_includes(netlist, "gulf_column"), "vdd VDD 0 dc {vdd}",
             f"xcol {' '.join(['0'] * (2 * ROWS))} VDD 0 0 SAE VSENSE Q VDD 0 gulf_column", f"cq Q 0 {Q_LOAD_FF}f",
             "voffset VSENSE VREF dc 0"]
    for net, (times, values) in knots.items():
        lines += column_slice.replay_source(net, times, values)
    if law is not None:
        points = ", ".join(f"{volts:.4f}, {amps:.5e}" for volts, amps in zip(*law))
        lines.append(f"bread xcol.rbl 0 i = pwl(v(xcol.rbl), {points})")
    lines += pattern_lines(PATTERN, vdd, extracted)
    lines += [f".ic v(xcol.rbl)={level:.5f} v(xcol.wbl)={vdd} v(xcol.wblb)={vdd}",
              f".ic v({column_slice.node('xsa.qi', extracted)})={(1 - bit) * vdd} "
              f"v({column_slice.node('xsa.qbi', extracted)})={bit * vdd}"]
    search = column_slice.margin_search(stop, vdd, bit, estimate, resolution=AMPLIFIER_RESOLUTION)
    control = [".control", f"save {' '.join(saves)}", "set wr_singlescale", "set wr_vecnames",
               f"tran 0.01n {(stop + 0.05e-9) * 1e9:.4f}n 0 0.05n",
               f"wrdata model_amplifier_{bit}.txt {' '.join(saves)}"]
    return "\n".join(lines + control + search[1:]) + "\n"


def decision_waves(table, vdd, extracted=False):
    """Sense time, decision instant and the input and reference waves of a column's read at no offset."""
    saves = decision_saves(extracted)
    column = sim.columns(table, ["time"] + saves)
    sae, rbl, ini, op, on, vref = (column[name] for name in saves)
    time = column["time"]
    sense = waves.crossing(time, sae, vdd / 2, True, time[0])
    if sense is None:
        raise sim.SimulationError("model_amplifier: SAE never rose")
    lower = np.minimum(op, on)
    decided = waves.crossing(time, lower, (1 - column_slice.RAIL_FRACTION) * vdd, False, sense)
    if decided is None:
        raise sim.SimulationError("model_amplifier: the amplifier never moved")
    return {"time": time, "sense": sense, "decided": decided, "rbl": rbl, "ini": ini, "vref": vref}


def differential_kick(found):
    """The amplifier's kick on a '1' read: RBL's drop less INI's, from sense time to the decision."""
    time, sense, decided = found["time"], found["sense"], found["decided"]
    drop_rbl = waves.level_at(time, found["rbl"], sense) - waves.level_at(time, found["rbl"], decided)
    drop_ini = waves.level_at(time, found["ini"], sense) - waves.level_at(time, found["ini"], decided)
    return drop_rbl - drop_ini


def decision_time(found, edge):
    """t_decide: from sense time until RBL, less the kick INI takes meanwhile, has fallen to the '0' edge.

    The edge is the lowest reference at sense time that still reads '0'.
    """
    time, sense = found["time"], found["sense"]
    held = found["rbl"] - (found["ini"] - waves.level_at(time, found["ini"], sense))
    if not waves.level_at(time, held, sense) > edge:
        raise sim.SimulationError(f"model_amplifier: RBL at sense time already lies under the '0' edge "
                                  f"{edge:.4f} V")
    reached = waves.crossing(time, held, edge, False, sense)
    if reached is None:
        raise sim.SimulationError(f"model_amplifier: RBL never falls to the '0' edge {edge:.4f} V")
    return reached - sense


def zero_decision_time(found, edge):
    """t_decide of the '0' read; none where the '0' edge lies at or above RBL at sense time, since then the
    amplifier's own kick, not the bitline's fall over a decision time, sets the '0' side.
    """
    if not edge < waves.level_at(found["time"], found["rbl"], found["sense"]):
        return 0.0
    return decision_time(found, edge)


def noise_deck(header, netlist, vdd, vref, bandwidth):
    """Noise of the amplifier with its tail on and both inputs at the reference, referred to INP."""
    lines = ["* gulf model: sense noise", header.rstrip(), f".include {netlist}", "vdd VDD 0 dc {vdd}",
             f"vbase BASE 0 dc {vref:.5f}", "vin INP BASE dc 0 ac 1", "xsa INP BASE SAE Q VDD 0 gulf_sa",
             f"vsae SAE 0 dc {vdd}", f"cq Q 0 {Q_LOAD_FF}f",
             # ngspice's noise analysis has no KLU
             ".option sparse", ".control",
             f"noise v(xsa.dp, xsa.dn) vin dec 20 1k {bandwidth:.4e}", "setplot noise2",
             "echo input_noise = $&inoise_total", "echo gulf_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    env = sim.environment()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = env["SIGNOFF_NETLIST"]
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    extracted = sim.column_extracted(netlist)

    # trim as production does, then read on transistors at the trimmed code: the windows compared
    print(f"model: trimming at {column_slice.TRIM_VDD} V, {column_slice.TRIM_TEMP} C", flush=True)
    trimmed = column_slice.die_trim(header, netlist, folder)
    if trimmed["code"] is None:
        raise sim.SimulationError(f"trim failed: passing codes {trimmed['passing']}")
    code = trimmed["code"]
    print(f"trim_code = {code}")
    print(f"model: transistor reads of rows {ONE_ROW} and {ZERO_ROW} at {vdd} V, {temp} C", flush=True)
    found = column_slice.read_margins(header, netlist, vdd, folder, code, ONE_ROW, ZERO_ROW, "model")
    settled = found["settled"]

    # the model's blocks from here on: none of their runs holds the read above
    print("model: read port, leakage and RBL capacitance of the drawn column", flush=True)
    text = sim.run(read_port_deck(header, netlist, vdd, settled[code]), folder, "model_read_port")
    port = read_port(text, sim.read_table(folder / "model_read_law.txt"), vdd)
    law = (port["current"]["rbl"], port["current"]["rwl"], port["current"]["amps"])
    capacitance = (port["capacitance"]["rbl"], port["capacitance"]["farads"])
    c_rbl = float(np.interp(vdd, *capacitance))

    print("model: wordline and sense-delay timing with RBL held at VDD", flush=True)
    cycles = column_slice.read_cycles([ONE_ROW, ZERO_ROW])
    nodesets = column_slice.reference_nodesets(folder, "model_reference", code)
    sim.run(timing_deck(header, netlist, cycles, code, vdd, settled[code], nodesets), folder, "model_timing")
    timing_table = sim.read_table(folder / "model_timing.txt")
    timing = read_timing(timing_table, cycles, vdd)
    one, zero = timing[1], timing[0]

    print("model: the column with no cell reading, its edges from the timing deck", flush=True)
    stop = float(sim.columns(timing_table, ["time"])["time"][-1])
    edges = replayed(timing_table, ["PRE_B", f"RWL{ONE_ROW}", f"RWL{ZERO_ROW}"], 0.0, stop)
    sim.run(idle_deck(header, netlist, vdd, settled[code], edges, stop), folder, "model_idle")
    idle_table = sim.read_table(folder / "model_idle.txt")
    idle = sim.columns(idle_table, ["time", "v(xcol.rbl)"])

    # the '0' bitline from the read port's law, from before its wordline rises to sense time
    start = max(zero["start"], min(zero["wordline"], zero["release"]) - LEAD_NS * 1e-9)
    rwl = replayed(timing_table, [f"RWL{ZERO_ROW}"], start, zero["sense"])[f"RWL{ZERO_ROW}"]
    idle_zero = replayed(idle_table, ["xcol.rbl"], start, zero["sense"])["xcol.rbl"]
    bitline = {"sense": zero["sense"] - start, "one": waves.level_at(idle["time"], idle["v(xcol.rbl)"], one["sense"]),
               "rwl": {"time": rwl[0].tolist(), "volts": rwl[1].tolist()},
               "idle": {"time": idle_zero[0].tolist(), "volts": idle_zero[1].tolist()}}
    zero_branch, zero_sense = model.bitline([0.0, zero["branch"] - start, bitline["sense"]], idle_zero, rwl, law,
                                            capacitance)[1:]
    leak_rate = model.LEAKING_CELLS * port["i_leak"] / c_rbl
    one_branch = waves.level_at(idle["time"], idle["v(xcol.rbl)"], one["branch"]) - \
        leak_rate * (one["branch"] - one["release"])
    one_sense = bitline["one"] - leak_rate * (one["sense"] - one["release"])
    print(f"model_rbl_zero_v = {zero_sense:.5f}")
    print(f"model_rbl_one_v = {one_sense:.5f}")
    print(f"transistor_rbl_zero_v = {found['zero']['rbl']:.5f}")
    print(f"transistor_rbl_one_v = {found['one']['rbl']:.5f}")

    # the drawn amplifier deciding each bitline, SAE and VREF from the timing deck
    amplifier = {}
    for bit, level, sense_level in ((1, one_branch, one_sense), (0, zero_branch, zero_sense)):
        read = timing[bit]
        print(f"model: the amplifier deciding the model's '{bit}' bitline", flush=True)
        knots = replayed(timing_table, ["SAE", "VREF"], read["branch"], read["decision"] + 0.1e-9)
        row = None
        if bit == 0:
            wordline = sim.columns(timing_table, ["time", f"v(rwl{ZERO_ROW})"])
            gate = waves.level_at(wordline["time"], wordline[f"v(rwl{ZERO_ROW})"], read["branch"])
            # the column in the deck leaks as it does with its wordlines low; the source adds the read
            row = (law[0], [model.read_current(law, volts, gate) - model.read_current(law, volts, 0.0)
                            for volts in law[0]])
        estimate = sense_level - read["vref"] if bit else read["vref"] - sense_level
        name = f"model_amplifier_{bit}"
        log = sim.run(amplifier_deck(header, netlist, vdd, bit, level, row, knots, read["decision"] - read["branch"],
                                     estimate), folder, name)
        margin = column_slice.margin_from_log(log, bit, vdd, name)
        decided = decision_waves(sim.read_table(folder / f"{name}.txt"), vdd, extracted)
        amplifier[bit] = {"margin": margin, "level": sense_level, "waves": decided}
        print(f"amplifier_margin_{'high' if bit else 'low'}_mv = {margin * 1e3:.3f}")
    decided_one, decided_zero = amplifier[1].pop("waves"), amplifier[0].pop("waves")
    amplifier[1].update(kick_drop=differential_kick(decided_one), kick_span=decided_one["decided"] - decided_one["sense"])
    amplifier[0]["t_decide"] = zero_decision_time(decided_zero, zero["vref"] - amplifier[0]["margin"])

    # spreads: read current and sense offset over copies, noise from .noise
    print(f"model: read current and sense offset over {COPIES} copies", flush=True)
    text = sim.run(read_current_deck(header, netlist, vdd), folder, "model_read_spread")
    values = sim.values(text)
    currents = [values.get(f"iread{copy}") for copy in range(COPIES)]
    if None in currents:
        raise sim.SimulationError("model_read_spread: a copy's read current was not measured")
    sigma_i = float(np.std(currents, ddof=1))
    stop_ns = 0.5 + SAE_EDGE_NS + OFFSET_SETTLE_NS
    text = sim.run(offset_deck(header, netlist, vdd, settled[code], stop_ns, c_rbl), folder, "model_offset")
    offsets = copy_offsets(sim.values(text), vdd)
    sigma_os = float(np.std(offsets, ddof=1))
    bandwidth = 1 / (2 * (decided_one["decided"] - decided_one["sense"]))
    print(f"model: sense noise is an estimate from .noise with the tail on, up to {bandwidth / 1e9:.2f} GHz", flush=True)
    text = sim.run(noise_deck(header, netlist, vdd, settled[code], bandwidth), folder, "model_noise")
    noise = sim.values(text)
    if "input_noise" not in noise or not np.isfinite(noise["input_noise"]):
        raise sim.SimulationError("model_noise: no input-referred noise")

    figures = {"vdd": vdd, "code": code, "settled": settled, "read_port": port, "bitline": bitline,
               "timing": {"t_read": zero["sense"] - zero["wordline"], "t_leak": one["sense"] - one["release"],
                          "vref_zero": zero["vref"], "vref_one": one["vref"]},
               "amplifier": {"one": amplifier[1], "zero": amplifier[0]},
               "spread": {"sigma_os": sigma_os, "sigma_n": noise["input_noise"], "sigma_i": sigma_i}}
    (folder / "model_figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    report(derive(figures), code, found["margins"])


def derive(figures):
    """The model's parameters from the figures of the bench's block runs.

    The read port gives C_RBL, the leakage and the read current against RBL's and RWL's level; the
    idle column gives the bitline with no cell reading; the timing deck gives t_read, t_leak and VREF
    at sense time. The '0' level at sense time comes from the read port's law on those, and i_read is
    its current averaged over the swing. The amplifier decks give each side's decision against the
    level that they were driven to, and the '1' read's kick.
    """
    vdd, code, settled = figures["vdd"], figures["code"], figures["settled"]
    port, bitline, timing, amplifier, spread = (figures[name] for name in
                                                ("read_port", "bitline", "timing", "amplifier", "spread"))
    law = (port["current"]["rbl"], port["current"]["rwl"], port["current"]["amps"])
    capacitance = (port["capacitance"]["rbl"], port["capacitance"]["farads"])
    c_rbl = float(np.interp(vdd, *capacitance))
    i_leak = port["i_leak"]
    k_pre = bitline["one"] - vdd

    # the '0' bitline at sense time, and the current that takes it there
    rwl = (bitline["rwl"]["time"], bitline["rwl"]["volts"])
    idle = (bitline["idle"]["time"], bitline["idle"]["volts"])
    v_rbl0 = model.bitline([0.0, bitline["sense"]], idle, rwl, law, capacitance)[-1]
    i_read = c_rbl * (vdd + k_pre - v_rbl0) / timing["t_read"]

    # each side's decision against the level its amplifier deck was driven to
    one, zero = amplifier["one"], amplifier["zero"]
    vref_zero = timing["vref_zero"]
    k_ref = settled[code] - vref_zero
    k_kick = one["kick_drop"] - model.LEAKING_CELLS * i_leak / c_rbl * one["kick_span"]
    e_zero = (vref_zero - zero["margin"]) - zero["level"]
    # the '1' read's reference lies apart from the '0' read's, on which the model's is taken, so its
    # edge is referred to the model's reference
    e_one = one["level"] - k_kick - (vref_zero + one["margin"])
    return model.Parameters(
        vdd=vdd, c_rbl=c_rbl, i_read=i_read, i_leak=i_leak, t_read=timing["t_read"], t_leak=timing["t_leak"],
        k_pre=k_pre, k_kick=k_kick, k_ref=k_ref, sigma_os=spread["sigma_os"], sigma_n=spread["sigma_n"],
        sigma_i=spread["sigma_i"], e_zero=e_zero, e_one=e_one, ratios=tuple(level / vdd for level in settled),
        t_decide=zero["t_decide"])


def copy_offsets(values, vdd):
    """Each copy's offset: midway between the largest input difference read 0 and the smallest read 1.

    A copy that reads 1 at the bottom of the reach or 0 at its top, or 1 below a difference that it
    read 0, fails the run.
    """
    offsets = []
    for copy in range(COPIES):
        zeros, ones = [], []
        for step in range(2 + OFFSET_HALVINGS):
            names = (f"offset{step}_{copy}", f"q{step}_{copy}")
            for name in names:
                if name not in values:
                    raise sim.SimulationError(f"model_offset: {name} was not measured")
                if not np.isfinite(values[name]):
                    raise sim.SimulationError(f"model_offset: {name} is not a number")
            applied, q = (values[name] for name in names)
            (ones if q > vdd / 2 else zeros).append(applied)
        if not (zeros and ones and min(zeros) <= -OFFSET_REACH + 1e-9 and max(ones) >= OFFSET_REACH - 1e-9):
            raise sim.SimulationError(f"model_offset: copy {copy} does not flip from 0 to 1 "
                                      f"within {OFFSET_REACH * 1e3:.0f} mV")
        if max(zeros) >= min(ones):
            raise sim.SimulationError(f"model_offset: copy {copy} reads 1 at {min(ones) * 1e3:.1f} mV "
                                      f"but 0 at {max(zeros) * 1e3:.1f} mV")
        if min(ones) - max(zeros) > OFFSET_RESOLUTION * 1.001:
            raise sim.SimulationError(f"model_offset: copy {copy}'s bracket was not halved to "
                                      f"{OFFSET_RESOLUTION * 1e3:.0f} mV")
        offsets.append((max(zeros) + min(ones)) / 2)
    return offsets


def report(parameters, code, margins):
    """Every parameter, the model's windows and failure figures, and its agreement with the transistors."""
    p = parameters
    print(f"c_rbl_ff = {p.c_rbl * 1e15:.3f}")
    print(f"i_read_ua = {p.i_read * 1e6:.4f}")
    print(f"i_leak_na = {p.i_leak * 1e9:.5f}")
    print(f"t_read_ns = {p.t_read * 1e9:.4f}")
    print(f"t_leak_ns = {p.t_leak * 1e9:.4f}")
    print(f"k_pre_mv = {p.k_pre * 1e3:.3f}")
    print(f"k_kick_mv = {p.k_kick * 1e3:.3f}")
    print(f"k_ref_mv = {p.k_ref * 1e3:.3f}")
    print(f"sigma_os_mv = {p.sigma_os * 1e3:.3f}")
    print(f"sigma_n_mv = {p.sigma_n * 1e3:.4f}")
    print(f"sigma_i_na = {p.sigma_i * 1e9:.3f}")
    for code_index, ratio in enumerate(p.ratios):
        print(f"ratio_code{code_index} = {ratio:.6f}")
    print(f"e_zero_mv = {p.e_zero * 1e3:.3f}")
    print(f"e_one_mv = {p.e_one * 1e3:.3f}")
    print(f"t_decide_ns = {p.t_decide * 1e9:.4f}")
    v_rbl0, v_rbl1, v_ref = model.levels(p, code)
    w_high, w_low = model.windows(p, code)
    print(f"v_rbl0_v = {v_rbl0:.5f}")
    print(f"v_rbl1_v = {v_rbl1:.5f}")
    print(f"v_ref_v = {v_ref:.5f}")
    print(f"w_high_mv = {w_high * 1e3:.3f}")
    print(f"w_low_mv = {w_low * 1e3:.3f}")
    print(f"transistor_high_mv = {margins[1] * 1e3:.3f}")
    print(f"transistor_low_mv = {margins[0] * 1e3:.3f}")
    print(f"sigma_mv = {model.sigma(p) * 1e3:.3f}")
    print(f"sigma_one_mv = {model.sigma(p, 1) * 1e3:.3f}")
    print(f"log10_p_bit = {np.log10(max(model.bit_failure(p, code), 1e-300)):.3f}")
    print(f"log10_p_word = {np.log10(max(model.word_failure(p, code), 1e-300)):.3f}")
    print(f"window_error_mv = {model.agreement(p, code, margins[1], margins[0]) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
