#!/usr/bin/env python3
"""Gulf read-error model bench"""
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gulf import column_slice, model, sim, stimulus, waves, wires  # noqa: E402

ONE_ROW = 8
ZERO_ROW = 7
COPIES = 16
# each copy's own input difference halved from the reach down to the resolution, all copies in one
# transient a step; the reach leaves a faulty amplifier's offset still measured
OFFSET_REACH = 0.12
OFFSET_RESOLUTION = 0.002
OFFSET_HALVINGS = int(np.ceil(np.log2(2 * OFFSET_REACH / OFFSET_RESOLUTION)))
AC_HZ = 1e6
BIAS_OHMS = 1e6
SAE_EDGE_NS = 0.1
# near its offset the amplifier resolves slowly, so each step runs long
OFFSET_SETTLE_NS = 5
SAE_OHMS = 200
# the column's edges replayed from this long before the earlier of precharge release and wordline rise
REPLAY_LEAD_NS = 0.3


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


def read_port_deck(header, netlist, vdd, vref):
    """One cell's leakage with its read wordline low, and the column's RBL capacitance."""
    wordlines = " ".join(["0"] * (2 * column_slice.ROWS))
    lines = ["* gulf model: read port and RBL", header.rstrip(), f".include {netlist}",
             *sim.level_includes(netlist, "gulf_column"), "vdd VDD 0 dc {vdd}",
             # a cell holding 0: its read stack is on
             "xbc 0 RWLC VDD VDD RBLC VDD 0 gulf_bitcell", f"vrwl RWLC 0 dc {vdd}", f"vrbl RBLC 0 dc {vdd}",
             f".nodeset v(xbc.q)=0 v(xbc.qb)={vdd}",
             # the column between reads: wordlines low, precharge and SAE off
             f"xcol {wordlines} VDD 0 0 0 VREFC QC VDD 0 gulf_column", f"vref VREFC 0 dc {vref:.5f}",
             f"rbias VDD xcol.rbl {BIAS_OHMS:.0f}", "iac 0 xcol.rbl dc 0 ac 1",
             ".control", "alter vrwl dc = 0", "op", "let ileak = -i(vrbl)", "echo i_leak = $&ileak",
             f"ac lin 1 {AC_HZ:.0f} {AC_HZ:.0f}", "let admittance = 1 / v(xcol.rbl)",
             f"let crbl = imag(admittance) / (2 * pi * {AC_HZ:.0f})", "echo c_rbl = $&crbl",
             "echo gulf_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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


def reference_port_deck(header, netlist, vdd, code):
    """The reference alone at a code: its Thevenin resistance and hold capacitance at VREF, from its operating point."""
    lines = ["* gulf model: reference port", header.rstrip(), f".include {netlist}", "vdd VDD 0 dc {vdd}",
             column_slice.REFERENCE, f"ven ren_src 0 dc {vdd}",
             f"ren ren_src REF_EN {stimulus.PIN_OHMS}", *column_slice.trim_sources(code, vdd),
             "iac 0 VREF dc 0 ac 1", ".control", "op", f"ac lin 1 {AC_HZ:.0f} {AC_HZ:.0f}",
             "let admittance = 1 / v(vref)", "let rthev = 1 / real(admittance)",
             f"let chold = imag(admittance) / (2 * pi * {AC_HZ:.0f})", "echo r_thev = $&rthev",
             "echo c_hold = $&chold", "echo gulf_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reference_environment(netlist, vdd, row, level, port):
    """VREF as the read sees it: the string's Thevenin source at the trimmed code, its hold capacitance and
    the wire, and the other 15 amplifiers on VREF reading their stand-in bitline, so that they kick together.
    """
    idle = {f"rwl{index}": "0" for index in range(column_slice.ROWS) if index != row}
    others = [" ".join(idle.get(word.lower(), word) for word in line.split())
              for line in column_slice.load_bitline(column_slice.LOAD_PATTERN)]
    return [*column_slice.load_amplifiers(netlist), f"vthev TAP 0 dc {level:.5f}",
            f"rthev TAP VREF {port['r_thev']:.2f}", f"chold VREF 0 {port['c_hold']:.4e}",
            f"cvref VREF 0 {wires.across_ff('VREF', column_slice.LOAD_COLUMNS)}f", "xsaload RBLX VREF SAE QX VDD 0 gulf_sa_load",
            f"cqx QX 0 {column_slice.LOAD_COLUMNS * Q_LOAD_FF}f", *others, f".ic v(RBLX)={vdd}"]


def decision_deck(header, netlist, vdd, pattern, row, knots, environment, stop, bit, estimate):
    """One column and its amplifier reading one row, its edges replayed from the slice, on the reference
    environment given; the series offset between VREF and the reference input searched until the read
    goes wrong.

    The first transient, at no offset, writes the waves the decision time is taken from. The output
    latch starts against the bit, so a read that does not decide fails.
    """
    rwl = " ".join(f"RWL{index}" if index == row else "0" for index in range(column_slice.ROWS))
    wwl = " ".join(["0"] * column_slice.ROWS)
    extracted = sim.column_extracted(netlist)
    saves = decision_saves(extracted)
    lines = ["* gulf model: one column deciding", header.rstrip(), f".include {netlist}",
             *sim.level_includes(netlist, "gulf_column"), "vdd VDD 0 dc {vdd}",
             f"xcol {wwl} {rwl} PRE_B WEN D_L0 SAE VREFC Q VDD 0 gulf_column", f"cq Q 0 {Q_LOAD_FF}f",
             *environment, "voffset VREFC VREF dc 0",
             f".ic v({column_slice.node('xsa.qi', extracted)})={(1 - bit) * vdd} "
             f"v({column_slice.node('xsa.qbi', extracted)})={bit * vdd}"]
    for net, (times, values) in knots.items():
        lines += column_slice.replay_source(net, times, values)
    lines += [f".ic v({column_slice.cell_node(index, 'q', extracted)})={pattern[index] * vdd} "
              f"v({column_slice.cell_node(index, 'qb', extracted)})={(1 - pattern[index]) * vdd}"
              for index in range(column_slice.ROWS)]
    lines.append(f".ic v(xcol.rbl)={vdd} v(xcol.wbl)={vdd} v(xcol.wblb)={vdd}")
    search = column_slice.margin_search(stop, vdd, bit, estimate)
    control = [".control", f"save {' '.join(saves)}", "set wr_singlescale", "set wr_vecnames",
               f"tran 0.01n {(stop + 0.05e-9) * 1e9:.4f}n 0 0.05n",
               f"wrdata model_decision_{bit}.txt {' '.join(saves)}"]
    return "\n".join(lines + control + search[1:]) + "\n"


def decision_waves(table, vdd, extracted=False):
    """Sense time, decision instant and the input and reference waves of a column's read at no offset."""
    saves = decision_saves(extracted)
    column = sim.columns(table, ["time"] + saves)
    sae, rbl, ini, op, on, vref = (column[name] for name in saves)
    time = column["time"]
    sense = waves.crossing(time, sae, vdd / 2, True, time[0])
    if sense is None:
        raise sim.SimulationError("model_decision: SAE never rose")
    lower = np.minimum(op, on)
    decided = waves.crossing(time, lower, (1 - column_slice.RAIL_FRACTION) * vdd, False, sense)
    if decided is None:
        raise sim.SimulationError("model_decision: the amplifier never moved")
    return {"time": time, "sense": sense, "decided": decided, "rbl": rbl, "ini": ini, "vref": vref}


def differential_kick(found, leak_rate):
    """k_kick: RBL's drop less INI's from sense time to the decision, the leakage's share taken out."""
    time, sense, decided = found["time"], found["sense"], found["decided"]
    drop_rbl = waves.level_at(time, found["rbl"], sense) - waves.level_at(time, found["rbl"], decided)
    drop_ini = waves.level_at(time, found["ini"], sense) - waves.level_at(time, found["ini"], decided)
    return drop_rbl - drop_ini - leak_rate * (decided - sense)


def decision_time(found, edge):
    """t_decide: from sense time until RBL, less the kick INI takes meanwhile, has fallen to the '0' edge.

    The edge is the lowest reference at sense time that still reads '0'.
    """
    time, sense = found["time"], found["sense"]
    held = found["rbl"] - (found["ini"] - waves.level_at(time, found["ini"], sense))
    if not waves.level_at(time, held, sense) > edge:
        raise sim.SimulationError(f"model_decision: RBL at sense time already lies under the '0' edge "
                                  f"{edge:.4f} V")
    reached = waves.crossing(time, held, edge, False, sense)
    if reached is None:
        raise sim.SimulationError(f"model_decision: RBL never falls to the '0' edge {edge:.4f} V")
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


def slice_timing(found, vdd):
    """t_read and t_leak to sense time, each read's window to replay and VREF at sense time, from the slice."""
    column = sim.columns(found["table"], ["time", "v(sae)", "v(pre_b)", "v(vref)",
                                          f"v(rwl{ONE_ROW})", f"v(rwl{ZERO_ROW})"])
    time = column["time"]
    figures = {}
    for index, cycle, start, end in column_slice.read_windows(found["cycles"]):
        read = found["one"] if cycle.row == ONE_ROW else found["zero"]
        sense = read["sense_s"]
        wordline = waves.crossing(time, column[f"v(rwl{cycle.row})"], vdd / 2, True, start, end)
        release = waves.crossing(time, column["v(pre_b)"], vdd / 2, True, start, end)
        if wordline is None or release is None:
            raise sim.SimulationError(f"cycle {index}: RWL{cycle.row} never rose or precharge never released")
        bit = int(cycle.row == ONE_ROW)
        figures[f"window_{bit}"] = (max(start, min(wordline, release) - REPLAY_LEAD_NS * 1e-9),
                                    read["decision_s"] + 0.1e-9)
        figures[f"vref_{bit}"] = waves.level_at(time, column["v(vref)"], sense)
        if bit:
            figures["t_leak"] = sense - release
        else:
            figures["t_read"] = sense - wordline
    return figures


def decide_column(header, netlist, vdd, folder, found, timing, bit, level, port):
    """One column deciding the slice's read of a bit on VREF's environment: waves at no offset, and the
    margin of its reference."""
    row = ONE_ROW if bit else ZERO_ROW
    read = found["one"] if bit else found["zero"]
    pattern = {index: int(index == ONE_ROW) for index in range(column_slice.ROWS)}
    start, stop = timing[f"window_{bit}"]
    knots = replayed(found["table"], [f"RWL{row}", "PRE_B", "WEN", "D_L0", "SAE"], start, stop)
    estimate = read["gap_sense"] if bit else -read["gap_sense"]
    name = f"model_decision_{bit}"
    environment = reference_environment(netlist, vdd, row, level, port)
    deck = decision_deck(header, netlist, vdd, pattern, row, knots, environment, read["decision_s"] - start, bit,
                         estimate)
    log = sim.run(deck, folder, name)
    margin = column_slice.margin_from_log(log, bit, vdd, name)
    return decision_waves(sim.read_table(Path(folder) / f"{name}.txt"), vdd, sim.column_extracted(netlist)), margin


def main():
    env = sim.environment()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = env["SIGNOFF_NETLIST"]
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])

    # trim as production does, then read on transistors at the trimmed code
    print(f"model: trimming at {column_slice.TRIM_VDD} V, {column_slice.TRIM_TEMP} C", flush=True)
    trimmed = column_slice.die_trim(header, netlist, folder)
    if trimmed["code"] is None:
        raise sim.SimulationError(f"trim failed: passing codes {trimmed['passing']}")
    code = trimmed["code"]
    print(f"trim_code = {code}")
    print(f"model: transistor reads of rows {ONE_ROW} and {ZERO_ROW} at {vdd} V, {temp} C", flush=True)
    found = column_slice.read_margins(header, netlist, vdd, folder, code, ONE_ROW, ZERO_ROW, "model")
    settled = found["settled"]
    timing = slice_timing(found, vdd)

    # read port, leakage and RBL capacitance
    print("model: read port sweep, leakage and RBL capacitance", flush=True)
    text = sim.run(read_port_deck(header, netlist, vdd, settled[code]), folder, "model_read_port")
    blocks = sim.values(text)
    for name in ("i_leak", "c_rbl"):
        if name not in blocks:
            raise sim.SimulationError(f"model_read_port: {name} not measured")
    if not blocks["c_rbl"] > 0:
        raise sim.SimulationError(f"model_read_port: RBL capacitance {blocks['c_rbl']} is not positive")
    c_rbl = blocks["c_rbl"]

    # VREF's environment: the string at the trimmed code seen from its tap
    text = sim.run(reference_port_deck(header, netlist, vdd, code), folder, "model_reference_port")
    port = sim.values(text)
    for name in ("r_thev", "c_hold"):
        if name not in port or not np.isfinite(port[name]) or not port[name] > 0:
            raise sim.SimulationError(f"model_reference_port: {name} is not a positive number: {port.get(name)!r}")
    print(f"r_thev_kohm = {port['r_thev'] / 1e3:.4f}")
    print(f"c_hold_ff = {port['c_hold'] * 1e15:.3f}")

    # one column deciding each read on that environment: levels at sense time, the '1' read's kick and
    # offset, the '0' read's decision time
    print("model: one column deciding the '1' and the '0' read", flush=True)
    one, margin_one = decide_column(header, netlist, vdd, folder, found, timing, 1, settled[code], port)
    zero, margin_zero = decide_column(header, netlist, vdd, folder, found, timing, 0, settled[code], port)
    v_rbl0 = waves.level_at(zero["time"], zero["rbl"], zero["sense"])
    vref_zero = waves.level_at(zero["time"], zero["vref"], zero["sense"])
    vref_one = waves.level_at(one["time"], one["vref"], one["sense"])
    t_decide = zero_decision_time(zero, vref_zero - margin_zero)
    print(f"column_margin_high_mv = {margin_one * 1e3:.3f}")
    print(f"column_margin_low_mv = {margin_zero * 1e3:.3f}")
    print(f"rbl_one_sense_v = {waves.level_at(one['time'], one['rbl'], one['sense']):.5f}")
    print(f"reference_sag_one_mv = {(vref_zero - vref_one) * 1e3:.3f}")
    print(f"slice_k_ref_mv = {(settled[code] - timing['vref_0']) * 1e3:.3f}")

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
    bandwidth = 1 / (2 * (one["decided"] - one["sense"]))
    print(f"model: sense noise is an estimate from .noise with the tail on, up to {bandwidth / 1e9:.2f} GHz", flush=True)
    text = sim.run(noise_deck(header, netlist, vdd, settled[code], bandwidth), folder, "model_noise")
    noise = sim.values(text)
    if "input_noise" not in noise or not np.isfinite(noise["input_noise"]):
        raise sim.SimulationError("model_noise: no input-referred noise")

    time, sense, decided = one["time"], one["sense"], one["decided"]
    figures = {
        "vdd": vdd, "code": code, "settled": settled,
        "read_port": {"i_leak": blocks["i_leak"], "capacitance": {"rbl": [vdd], "farads": [c_rbl]},
                      "current": {"rbl": [vdd / 2], "rwl": [vdd], "amps": [[-float(np.mean(currents))]]}},
        "timing": {"t_read": timing["t_read"], "t_leak": timing["t_leak"]},
        "decision": {"v_rbl0": v_rbl0, "vref_zero": vref_zero, "vref_one": vref_one, "margin_zero": margin_zero,
                     "margin_one": margin_one, "t_decide": t_decide,
                     "kick_drop": (waves.level_at(time, one["rbl"], sense) - waves.level_at(time, one["rbl"], decided))
                     - (waves.level_at(time, one["ini"], sense) - waves.level_at(time, one["ini"], decided)),
                     "kick_span": decided - sense},
        "spread": {"sigma_os": sigma_os, "sigma_n": noise["input_noise"], "sigma_i": sigma_i}}
    (folder / "model_figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    parameters = derive(figures)
    if t_decide > 0:
        print(f"i_decide_ua = {-parameters.c_rbl * parameters.e_zero / t_decide * 1e6:.4f}")
    report(parameters, code, found["margins"])


def derive(figures):
    """The model's parameters from the figures of the bench's decks."""
    vdd, code, settled = figures["vdd"], figures["code"], figures["settled"]
    port, timing, decision, spread = (figures[name] for name in ("read_port", "timing", "decision", "spread"))
    c_rbl = port["capacitance"]["farads"][-1]
    i_leak = port["i_leak"]
    v_rbl0 = decision["v_rbl0"]
    i_read = c_rbl * (vdd - v_rbl0) / timing["t_read"]
    k_kick = decision["kick_drop"] - model.LEAKING_CELLS * i_leak / c_rbl * decision["kick_span"]
    vref_zero, vref_one = decision["vref_zero"], decision["vref_one"]
    edge_zero = vref_zero - decision["margin_zero"]
    e_zero = edge_zero - v_rbl0
    k_ref = settled[code] - vref_zero
    # the '1' read's reference differs from the '0' read's; its edge is referred to the model's
    sag_one = vref_zero - vref_one
    v_rbl1 = vdd - model.LEAKING_CELLS * i_leak * timing["t_leak"] / c_rbl
    edge_one = vref_one + decision["margin_one"] + sag_one
    e_one = v_rbl1 - k_kick - edge_one
    return model.Parameters(
        vdd=vdd, c_rbl=c_rbl, i_read=i_read, i_leak=i_leak, t_read=timing["t_read"], t_leak=timing["t_leak"],
        k_kick=k_kick, k_ref=k_ref, sigma_os=spread["sigma_os"], sigma_n=spread["sigma_n"],
        sigma_i=spread["sigma_i"], e_zero=e_zero, e_one=e_one, ratios=tuple(level / vdd for level in settled),
        t_decide=decision["t_decide"])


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
