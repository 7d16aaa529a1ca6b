#!/usr/bin/env python3
"""Gulf read-error model bench"""
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gulf import column_slice, model, sim, stimulus, waves  # noqa: E402

ONE_ROW = 8
ZERO_ROW = 7
COPIES = 16
OFFSET_SPAN = 0.04
OFFSET_STEP = 0.002
SWEEP_STEP = 0.005
AC_HZ = 1e6
BIAS_OHMS = 1e6
SAE_EDGE_NS = 0.1
# near its offset the amplifier resolves slowly, so each step runs long
OFFSET_SETTLE_NS = 5
DECISION_STEP = 0.004
DECISION_RESET_NS = 1
DECISION_BAND_STEPS = 3
DECISION_BELOW = 0.08
DECISION_ABOVE = 0.25
SAE_OHMS = 200
Q_LOAD_FF = 20


def mismatch_header(header):
    """The corner's header with the kit's mismatch sections, so that copies of a block differ."""
    text, count = re.subn(r"(?m)^(\.lib \S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \w+?)(?<!_mismatch)$",
                          r"\1_mismatch", header)
    if count == 0 and "_mismatch" not in header:
        raise sim.SimulationError("header: no corner library to give its mismatch section")
    return text


def read_port_deck(header, netlist, vdd, vref):
    """One cell's read port swept and held, and the column's RBL capacitance."""
    wordlines = " ".join(["0"] * (2 * column_slice.ROWS))
    lines = ["* gulf model: read port and RBL", header.rstrip(), f".include {netlist}",
             f".include {column_slice.ROOT / 'cells' / 'gulf_column.spice'}", "vdd VDD 0 dc {vdd}",
             # a cell holding 0: its read stack is on
             "xbc 0 RWLC VDD VDD RBLC VDD 0 gulf_bitcell", f"vrwl RWLC 0 dc {vdd}", f"vrbl RBLC 0 dc {vdd}",
             f".nodeset v(xbc.q)=0 v(xbc.qb)={vdd}",
             # the column between reads: wordlines low, precharge and SAE off
             f"xcol {wordlines} VDD 0 0 0 VREFC QC VDD 0 gulf_column", f"vref VREFC 0 dc {vref:.5f}",
             f"rbias VDD xcol.rbl {BIAS_OHMS:.0f}", "iac 0 xcol.rbl dc 0 ac 1",
             ".control", "set wr_singlescale", "set wr_vecnames", f"dc vrbl 0 {vdd} {SWEEP_STEP}", "let iread = -i(vrbl)",
             "wrdata model_read_port.txt iread",
             "alter vrwl dc = 0", "op", "let ileak = -i(vrbl)", "echo i_leak = $&ileak",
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


def offset_deck(header, netlist, vdd, vref, stop_ns):
    """Copies of the sense amplifier, each its own draw, deciding a stepped input difference."""
    lines = ["* gulf model: sense offset", mismatch_header(header).rstrip(), f".include {netlist}",
             "vdd VDD 0 dc {vdd}", f"vbase BASE 0 dc {vref:.5f}", "vdiff INP BASE dc 0",
             f"vsae sae_src 0 pwl(0 0 0.5n 0 {0.5 + SAE_EDGE_NS:.3f}n {vdd})", f"rsae sae_src SAE {SAE_OHMS}"]
    for copy in range(COPIES):
        lines += [f"xsa{copy} INP BASE SAE Q{copy} VDD 0 gulf_sa", f"cq{copy} Q{copy} 0 {Q_LOAD_FF}f"]
    steps = np.arange(-OFFSET_SPAN, OFFSET_SPAN + OFFSET_STEP / 2, OFFSET_STEP)
    control = [".control"]
    for index, step in enumerate(steps):
        control += [f"alter vdiff dc = {step:.5f}", f"tran 0.01n {stop_ns:.3f}n 0 0.05n",
                    f"echo offset_step{index} = {step:.5f}"]
        control += [f"meas tran q{index}_{copy} find v(Q{copy}) at={(stop_ns - 0.1) * 1e-9:.4e}" for copy in range(COPIES)]
    return "\n".join(lines + control + ["echo gulf_done", ".endc", ".end"]) + "\n", steps


def decision_deck(header, netlist, vdd, level, low, high, judged_ns):
    """One amplifier deciding its RBL input, held at a level, against a reference that steps down each SAE cycle.

    SAE stays high as long as the read in the slice had from SAE's rise to the instant it was judged.
    """
    count = int(round((high - low) / DECISION_STEP)) + 1
    period = 2 * (judged_ns + SAE_EDGE_NS) + DECISION_RESET_NS
    clock = stimulus.pulses([index * period + DECISION_RESET_NS for index in range(count)], judged_ns,
                            SAE_EDGE_NS, vdd)
    points = []
    for index in range(count):
        reference = high - index * DECISION_STEP
        points += [f"{index * period + 0.05:.3f}n {reference:.5f}", f"{(index + 1) * period:.3f}n {reference:.5f}"]
    lines = ["* gulf model: decision levels", header.rstrip(), f".include {netlist}", "vdd VDD 0 dc {vdd}",
             f"vinp INP 0 dc {level:.5f}", f"vinn INN 0 pwl(0 {high:.5f} {' '.join(points)})",
             f"vsae sae_src 0 {clock}", f"rsae sae_src SAE {SAE_OHMS}", "xsa INP INN SAE Q VDD 0 gulf_sa",
             f"cq Q 0 {Q_LOAD_FF}f", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 0.01n {count * period:.3f}n 0 0.05n", "wrdata model_decision.txt v(sae) v(inn) v(xsa.op) v(xsa.on)",
             "echo gulf_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decision_level(table, vdd, bit):
    """The reference at which the amplifier stops, or starts, deciding its held input as the bit.

    The StrongARM outputs are read just before each SAE fall: a '1' has OP low and ON high, a '0' the
    reverse, and an amplifier that has not resolved decides neither. The reference steps down, so a
    '0' is decided down to this level and a '1' from it on.
    """
    column = sim.columns(table, ["time", "v(sae)", "v(inn)", "v(xsa.op)", "v(xsa.on)"])
    time = column["time"]
    low, high = column_slice.RAIL_FRACTION * vdd, (1 - column_slice.RAIL_FRACTION) * vdd
    falling, staying = ("v(xsa.op)", "v(xsa.on)") if bit else ("v(xsa.on)", "v(xsa.op)")
    decisions = []
    start = time[0]
    while True:
        fall = waves.crossing(time, column["v(sae)"], vdd / 2, False, start, time[-1])
        if fall is None:
            break
        instant = fall - 0.05e-9
        right = waves.level_at(time, column[falling], instant) < low and \
            waves.level_at(time, column[staying], instant) > high
        decisions.append((waves.level_at(time, column["v(inn)"], instant), right))
        start = fall + 0.1e-9
    if len(decisions) < 3:
        raise sim.SimulationError("model_decision: fewer than three SAE cycles")
    flips = [index for index in range(1, len(decisions)) if decisions[index][1] != decisions[index - 1][1]]
    if not flips or decisions[0][1] != (bit == 0) or decisions[-1][1] != (bit == 1):
        raise sim.SimulationError(f"model_decision: the '{bit}' decision does not change "
                                  f"between {decisions[0][0]:.3f} and {decisions[-1][0]:.3f} V")

    # close to its threshold the amplifier can alternate for a few steps; the level is the band's middle
    if flips[-1] - flips[0] > DECISION_BAND_STEPS:
        raise sim.SimulationError(f"model_decision: the '{bit}' decision alternates over "
                                  f"{flips[-1] - flips[0] + 1} steps")
    return (decisions[flips[0] - 1][0] + decisions[flips[-1]][0]) / 2


def noise_deck(header, netlist, vdd, vref, bandwidth):
    """Noise of the amplifier with its tail on and both inputs at the reference, referred to INP."""
    lines = ["* gulf model: sense noise", header.rstrip(), f".include {netlist}", "vdd VDD 0 dc {vdd}",
             f"vbase BASE 0 dc {vref:.5f}", "vin INP BASE dc 0 ac 1", "xsa INP BASE SAE Q VDD 0 gulf_sa",
             f"vsae SAE 0 dc {vdd}", f"cq Q 0 {Q_LOAD_FF}f", ".control",
             f"noise v(xsa.dp, xsa.dn) vin dec 20 1k {bandwidth:.4e}", "setplot noise2",
             "echo input_noise = $&inoise_total", "echo gulf_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_read(sweep, vdd, c_rbl, t_read):
    """RBL after t_read of discharge by the swept read current; returns the level and the mean current."""
    names, data = sweep
    column = dict(zip(names, data.T))
    if "iread" not in column:
        raise sim.SimulationError("read port sweep: no current saved")
    volts = data[:, 0]
    current = column["iread"]
    level = vdd
    steps = 400
    step = t_read / steps
    for _ in range(steps):
        level -= np.interp(level, volts, current) * step / c_rbl
    return level, c_rbl * (vdd - level) / t_read


def transient_figures(found, vdd, leak_rate):
    """t_read, t_leak and the kicks, from the slice read of a '1' and then a '0'."""
    names, data = found["table"]
    column = dict(zip(names, data.T))
    time = column["time"]
    lower = np.minimum(column["v(xcol.xsa.op)"], column["v(xcol.xsa.on)"])
    figures = {}
    for index, cycle, start, end in column_slice.read_windows(found["cycles"]):
        rise = waves.crossing(time, column["v(sae)"], 0.02 * vdd, True, start, end)
        decided = waves.crossing(time, lower, (1 - column_slice.RAIL_FRACTION) * vdd, False, rise, end) \
            if rise else None
        if decided is None:
            raise sim.SimulationError(f"cycle {index}: no decision on the read of row {cycle.row}")
        if cycle.row == ZERO_ROW:
            wordline = waves.crossing(time, column[f"v(rwl{ZERO_ROW})"], vdd / 2, True, start, end)
            if wordline is None:
                raise sim.SimulationError(f"cycle {index}: RWL{ZERO_ROW} never rose")
            figures["t_read"] = decided - wordline
        else:
            release = waves.crossing(time, column["v(pre_b)"], vdd / 2, True, start, end)
            if release is None:
                raise sim.SimulationError(f"cycle {index}: precharge never released")
            figures["t_leak"] = decided - release
            leak = leak_rate * (decided - rise)
            figures["k_kick"] = waves.level_at(time, column["v(xcol.rbl)"], rise) - \
                waves.level_at(time, column["v(xcol.rbl)"], decided) - leak
            figures["k_ref"] = found["settled"][found["code"]] - waves.level_at(time, column["v(vref)"], decided)
            figures["integration"] = decided - rise
        figures[f"judged_{int(cycle.row == ONE_ROW)}"] = next(
            read["decision_s"] for read in (found["one"], found["zero"]) if read["row"] == cycle.row) - rise
    return figures


def main():
    env = sim.environment()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = env["SIGNOFF_NETLIST"]
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])

    # trim as production does, then read on transistors at the trimmed code
    print(f"model: trimming at {column_slice.TRIM_VDD} V, {column_slice.TRIM_TEMP} C", flush=True)
    trimmed = column_slice.trim(header, netlist, folder)
    if trimmed["code"] is None:
        raise sim.SimulationError(f"trim failed: passing codes {trimmed['passing']}")
    code = trimmed["code"]
    print(f"trim_code = {code}")
    print(f"model: transistor reads of rows {ONE_ROW} and {ZERO_ROW} at {vdd} V, {temp} C", flush=True)
    found = column_slice.read_margins(header, netlist, vdd, folder, code, ONE_ROW, ZERO_ROW, "model")
    found["code"] = code
    settled = found["settled"]

    # read port, leakage and RBL capacitance
    print("model: read port sweep, leakage and RBL capacitance", flush=True)
    text = sim.run(read_port_deck(header, netlist, vdd, settled[code]), folder, "model_read_port")
    blocks = sim.values(text)
    for name in ("i_leak", "c_rbl"):
        if name not in blocks:
            raise sim.SimulationError(f"model_read_port: {name} not measured")
    if not blocks["c_rbl"] > 0:
        raise sim.SimulationError(f"model_read_port: RBL capacitance {blocks['c_rbl']} is not positive")
    timing = transient_figures(found, vdd, model.LEAKING_CELLS * blocks["i_leak"] / blocks["c_rbl"])
    _, i_read = settle_read(sim.read_table(folder / "model_read_port.txt"), vdd, blocks["c_rbl"],
                                timing["t_read"])

    # spreads: read current and sense offset over copies, noise from .noise
    print(f"model: read current and sense offset over {COPIES} copies", flush=True)
    text = sim.run(read_current_deck(header, netlist, vdd), folder, "model_read_spread")
    values = sim.values(text)
    currents = [values.get(f"iread{copy}") for copy in range(COPIES)]
    if None in currents:
        raise sim.SimulationError("model_read_spread: a copy's read current was not measured")
    sigma_i = float(np.std(currents, ddof=1))
    stop_ns = 0.5 + SAE_EDGE_NS + OFFSET_SETTLE_NS
    deck, steps = offset_deck(header, netlist, vdd, settled[code], stop_ns)
    text = sim.run(deck, folder, "model_offset")
    offsets = copy_offsets(sim.values(text), steps, vdd)
    sigma_os = float(np.std(offsets, ddof=1))
    bandwidth = 1 / (2 * timing["integration"])
    print(f"model: sense noise is an estimate from .noise with the tail on, up to {bandwidth / 1e9:.2f} GHz", flush=True)
    text = sim.run(noise_deck(header, netlist, vdd, settled[code], bandwidth), folder, "model_noise")
    noise = sim.values(text)
    if "input_noise" not in noise or not np.isfinite(noise["input_noise"]):
        raise sim.SimulationError("model_noise: no input-referred noise")

    parameters = model.Parameters(
        vdd=vdd, c_rbl=blocks["c_rbl"], i_read=i_read, i_leak=blocks["i_leak"], t_read=timing["t_read"],
        t_leak=timing["t_leak"], k_kick=timing["k_kick"], k_ref=timing["k_ref"], sigma_os=sigma_os,
        sigma_n=noise["input_noise"], sigma_i=sigma_i, e_zero=0.0, e_one=0.0,
        ratios=tuple(level / vdd for level in settled))

    # where the amplifier decides each read's level: its own offset and input range
    v_rbl0, v_rbl1, _ = model.levels(parameters, code)
    shifts = {}
    for bit, level in ((0, v_rbl0), (1, v_rbl1)):
        low, high = (level - DECISION_ABOVE, level + DECISION_BELOW) if bit else \
            (level - DECISION_BELOW, level + DECISION_ABOVE)
        deck = decision_deck(header, netlist, vdd, level, low, high, timing[f"judged_{bit}"] * 1e9)
        sim.run(deck, folder, f"model_decision_{bit}")
        decided = decision_level(sim.read_table(folder / "model_decision.txt"), vdd, bit)
        shifts[bit] = decided - level
        print(f"model: the '{bit}' level {level:.4f} V is decided as {decided:.4f} V", flush=True)
    report(dataclasses.replace(parameters, e_zero=shifts[0], e_one=-shifts[1]), code, found["margins"])


def copy_offsets(values, steps, vdd):
    """Each copy's offset: midway between the last input difference read 0 and the first read 1."""
    offsets = []
    for copy in range(COPIES):
        decided = []
        for index in range(len(steps)):
            name = f"q{index}_{copy}"
            if name not in values:
                raise sim.SimulationError(f"model_offset: {name} was not measured")
            if not np.isfinite(values[name]):
                raise sim.SimulationError(f"model_offset: {name} is not a number")
            decided.append(values[name] > vdd / 2)
        flips = [index for index in range(1, len(steps)) if decided[index] != decided[index - 1]]
        if len(flips) != 1 or decided[0] or not decided[-1]:
            raise sim.SimulationError(f"model_offset: copy {copy} does not flip once from 0 to 1 "
                                      f"within {OFFSET_SPAN * 1e3:.0f} mV")
        offsets.append((steps[flips[0] - 1] + steps[flips[0]]) / 2)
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
    print(f"log10_p_bit = {np.log10(max(model.bit_failure(p, code), 1e-300)):.3f}")
    print(f"log10_p_word = {np.log10(max(model.word_failure(p, code), 1e-300)):.3f}")
    print(f"window_error_mv = {model.agreement(p, code, margins[1], margins[0]) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
