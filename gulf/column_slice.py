"""A column slice of the macro: control, decoder, sense delay, reference, one column, VREF loaded by 16 SAs."""
from pathlib import Path

from gulf import sim, stimulus, waves
from gulf.stimulus import Cycle

ROWS = 16
CODES = 8
MID_CODE = 4
TRIM_VDD = 0.8
TRIM_TEMP = 27
ROOT = Path(__file__).resolve().parent.parent

# Gate loads of the 15 columns that the slice leaves out, from kit devices at tt:
# access gate 0.47 fF, read gate 1.0 fF, precharge 4.3 fF, write driver 3.0 fF a column.
OTHER_COLUMNS = {"wwl": 14, "rwl": 15, "pre_b": 65, "wen": 45}
WIRE_FF = 8


def bus(name, count):
    return " ".join(f"{name}{index}" for index in range(count))


def cell_node(row, side="q"):
    return f"xcol.xc{row}.{side}"


def core():
    """Reference, column and the 16 sense amplifiers on VREF, first in every slice deck.

    ngspice draws mismatch instance by instance in netlist order, so decks that
    begin with these same lines hold the same sample of these blocks.
    """
    lines = [
        "xref REF_EN TRIM0 TRIM1 TRIM2 VREF VDD 0 gulf_ref",
        f"xcol {bus('WWL', ROWS)} {bus('RWL', ROWS)} PRE_B WEN D_L0 SAE VREF Q VDD 0 gulf_column",
        "cq Q 0 20f",
    ]
    # VREF sees the other 15 sense amplifiers; their bitlines sit at VDD, as after a read of ones
    for column in range(1, 16):
        lines.append(f"xsa{column} VDD VREF SAE QX{column} VDD 0 gulf_sa")
        lines.append(f"cqx{column} QX{column} 0 20f")
    lines += [f"cvref VREF 0 {WIRE_FF}f", f"csae SAE 0 {WIRE_FF}f"]
    return lines


def pattern_ics(pattern, vdd, vref):
    """Cell states by initial condition, bitlines precharged, VREF and the SAs' samples of it settled."""
    ics = [f".ic v({cell_node(row, 'q')})={pattern[row] * vdd} v({cell_node(row, 'qb')})={(1 - pattern[row]) * vdd}"
           for row in range(ROWS)]
    ics.append(f".ic v(xcol.rbl)={vdd} v(xcol.wbl)={vdd} v(xcol.wblb)={vdd}")
    # the cmim plates sit behind the kit model's series resistor, so they get their own condition
    nodes = ["VREF", "xref.xcref.1", "xcol.xsa.ins", "xcol.xsa.xcs.1"]
    nodes += [f"xsa{column}.{node}" for column in range(1, 16) for node in ("ins", "xcs.1")]
    ics += [f".ic v({node})={vref:.5f}" for node in nodes]
    return ics


def circuit(pattern, vdd, vref):
    """The whole slice: the core, then control, decoder and sense delay with the other columns' loads."""
    lines = core() + [
        f"xctrl CLK EN WE {bus('A', 4)} {bus('D', 16)} EN_L WE_L {bus('A_L', 4)} {bus('D_L', 16)} "
        "PRE_B WLEN WEN SAE_S REF_EN VDD 0 gulf_ctrl",
        f"xdec {bus('A_L', 4)} WE_L WLEN {bus('WWL', ROWS)} {bus('RWL', ROWS)} VDD 0 gulf_rowdec",
        "xsed SAE_S SAE VDD 0 gulf_sedelay",
    ]
    for row in range(ROWS):
        lines.append(f"cwwl{row} WWL{row} 0 {OTHER_COLUMNS['wwl'] + WIRE_FF}f")
        lines.append(f"crwl{row} RWL{row} 0 {OTHER_COLUMNS['rwl'] + WIRE_FF}f")
    lines += [f"cpre PRE_B 0 {OTHER_COLUMNS['pre_b'] + WIRE_FF}f",
              f"cwen WEN 0 {OTHER_COLUMNS['wen'] + WIRE_FF}f"]
    return lines + pattern_ics(pattern, vdd, vref)


def trim_sources(code, vdd):
    """Static TRIM pins, as from fuses, through a source impedance."""
    lines = []
    for bit in range(3):
        level = (code >> bit) & 1
        lines.append(f"vtrim{bit} trim{bit}_src 0 dc {level * vdd}")
        lines.append(f"rtrim{bit} trim{bit}_src TRIM{bit} {stimulus.PIN_OHMS}")
    return lines


SETTLE_NS = 14.0


def deck(header, netlist, cycles, pattern, code, vdd, vref, saves, measures):
    """A slice deck: header, cells, stimulus and a transient that ends once the last read has latched."""
    stop = stimulus.rise_ns(len(cycles) - 1) + SETTLE_NS
    lines = ["* gulf column slice", header.rstrip(), f".include {netlist}",
             f".include {ROOT / 'cells' / 'gulf_column.spice'}", "vdd VDD 0 dc {vdd}",
             "* steps beyond 0.5 ns or the default reltol end in 'timestep too small' (NaN in the models)",
             ".options reltol=3e-4 klu"]
    lines += circuit(pattern, vdd, vref)
    lines += stimulus.sources(cycles, vdd)
    lines += trim_sources(code, vdd)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves),
              f"tran 0.05n {stop:.3f}n 0 0.5n uic", *measures, "echo gulf_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_cycles(rows):
    """One read a row, EN high throughout."""
    return [Cycle(enable=True, row=row) for row in rows]


SLICE_SAVES = ["v(CLK)", "v(SAE)", "v(VREF)", "v(xcol.rbl)", "v(Q)"] + \
    [f"v({cell_node(row, side)})" for row in range(ROWS) for side in ("q", "qb")]


def levels_at_sense(table, cycles, vdd, pattern):
    """RBL, VREF and Q at each read's SAE rise, after checking every storage node there."""
    column = sim.columns(table, ["time", "v(sae)", "v(vref)", "v(xcol.rbl)", "v(q)"] +
                         [f"v({cell_node(row, 'q')})" for row in range(ROWS)])
    time = column["time"]
    found = []
    for index, cycle in enumerate(cycles):
        if not cycle.enable or cycle.write:
            continue
        start = stimulus.rise_ns(index) * 1e-9
        # levels are taken as SAE starts to rise, before the sense amplifier's own kick
        sense = waves.crossing(time, column["v(sae)"], 0.1 * vdd, True, start, start + stimulus.PERIOD_NS * 1e-9)
        if sense is None:
            raise sim.SimulationError(f"cycle {index}: SAE never rose on the read of row {cycle.row}")
        for row in range(ROWS):
            held = waves.level_at(time, column[f"v({cell_node(row, 'q')})"], sense)
            if not abs(held - pattern[row] * vdd) <= 0.2 * vdd:
                raise sim.SimulationError(f"cycle {index}: cell of row {row} holds {held:.3f} V, "
                                          f"not its bit {pattern[row]}, before sensing")
        late = start + (SETTLE_NS - 1) * 1e-9
        found.append({"row": cycle.row, "sense_s": sense,
                      "rbl": waves.level_at(time, column["v(xcol.rbl)"], sense),
                      "vref": waves.level_at(time, column["v(vref)"], sense),
                      "q": waves.level_at(time, column["v(q)"], late) > vdd / 2})
    return found


def reference_levels(header, netlist, vdd, folder, name):
    """Settled VREF of every code, from ops of the reference alone.

    The reference is the first instance of every slice deck, so this deck draws the same mismatch for it.
    """
    lines = ["* gulf reference codes", header.rstrip(), f".include {netlist}", "vdd VDD 0 dc {vdd}",
             "xref REF_EN TRIM0 TRIM1 TRIM2 VREF VDD 0 gulf_ref", f"ven ren_src 0 dc {vdd}",
             f"ren ren_src REF_EN {stimulus.PIN_OHMS}"]
    lines += trim_sources(0, vdd)
    control = [".control"]
    for code in range(CODES):
        for bit in range(3):
            control.append(f"alter vtrim{bit} dc = {((code >> bit) & 1) * vdd}")
        control += ["op", f"echo vref_code{code} = $&v(vref)"]
    control += ["echo gulf_done", ".endc", ".end"]
    text = sim.run("\n".join(lines + control) + "\n", folder, name)
    found = sim.values(text)
    missing = [code for code in range(CODES) if f"vref_code{code}" not in found]
    if missing:
        raise sim.SimulationError(f"{name}: no VREF for codes {missing}")
    return [found[f"vref_code{code}"] for code in range(CODES)]


def passing_codes(v_zero, v_one, vref_codes):
    """Offset-free rule: a code passes when its VREF lies between the '0' and '1' bitline levels at SAE."""
    return [code for code, vref in enumerate(vref_codes) if v_zero < vref < v_one]


def choose_code(passing):
    """Midpoint of the passing codes; None when fewer than two pass or they have a gap."""
    if len(passing) < 2 or passing != list(range(passing[0], passing[-1] + 1)):
        return None
    return (passing[0] + passing[-1]) // 2


def trim(header, netlist, folder):
    """Trim on the slice at 0.8 V and 27 C: rows 0 to 14 hold 0, row 15 holds 1, as production does."""
    header = sim.header_at(header, vdd=TRIM_VDD, temp=TRIM_TEMP)
    pattern = {row: int(row == 15) for row in range(ROWS)}
    cycles = read_cycles([15, 0])
    settled = reference_levels(header, netlist, TRIM_VDD, folder, "trim_reference")
    text = deck(header, netlist, cycles, pattern, MID_CODE, TRIM_VDD, settled[MID_CODE], SLICE_SAVES,
                ["wrdata trim_slice.txt " + " ".join(SLICE_SAVES)])
    sim.run(text, folder, "trim_slice")
    reads = levels_at_sense(sim.read_table(Path(folder) / "trim_slice.txt"), cycles, TRIM_VDD, pattern)
    one = next(read for read in reads if read["row"] == 15)
    zero = next(read for read in reads if read["row"] == 0)
    # VREF at SAE of every code: the settled level, moved as the mid code moved in the transient
    shift = (one["vref"] + zero["vref"]) / 2 - settled[MID_CODE]
    at_sense = [level + shift for level in settled]
    passing = passing_codes(zero["rbl"], one["rbl"], at_sense)
    return {"code": choose_code(passing), "passing": passing, "v_zero": zero["rbl"], "v_one": one["rbl"],
            "vref_codes": at_sense}


OFFSET_STEPS = 6
OFFSET_SPAN = 0.048
SENSE_NS = 0.4
DECIDE_NS = 1.8


def offset_deck(header, netlist, pattern, code, vdd, vref):
    """The core alone, its column idle and precharge off, RBL set near VREF, one SAE edge a step."""
    lines = ["* gulf sense offset in situ", header.rstrip(), f".include {netlist}",
             f".include {ROOT / 'cells' / 'gulf_column.spice'}", "vdd VDD 0 dc {vdd}",
             f".param delta=0 vref_level={vref:.5f}"]
    lines += core()
    lines += [line for line in pattern_ics(pattern, vdd, vref) if "rbl" not in line]
    lines.append(".ic v(xcol.rbl)={vref_level+delta}")
    lines += ["vidle idle 0 dc 0", f"vhigh high 0 dc {vdd}"]
    lines += [f"rwwl{row} WWL{row} idle {stimulus.PIN_OHMS}" for row in range(ROWS)]
    lines += [f"rrwl{row} RWL{row} idle {stimulus.PIN_OHMS}" for row in range(ROWS)]
    lines += [f"rwen WEN idle {stimulus.PIN_OHMS}", f"rdata D_L0 idle {stimulus.PIN_OHMS}",
              f"rpre PRE_B high {stimulus.PIN_OHMS}", f"ren REF_EN high {stimulus.PIN_OHMS}",
              f"vsae sae_src 0 pulse(0 {vdd} {SENSE_NS - stimulus.EDGE_NS / 2}n {stimulus.EDGE_NS}n "
              f"{stimulus.EDGE_NS}n 10n 20n)",
              f"rsae sae_src SAE {stimulus.CLOCK_OHMS}"]
    lines += trim_sources(code, vdd)
    # search state lives in shell variables, since each tran makes a new plot
    control = [".control", "save v(q) v(xcol.rbl) v(vref)", f"set low = -{OFFSET_SPAN}", f"set high = {OFFSET_SPAN}"]
    for step in range(OFFSET_STEPS):
        control += ["let middle = ($low + $high) / 2", "set middlev = $&middle", "alterparam delta = $middlev",
                    "reset", f"tran 50p {DECIDE_NS}n 0 20p", "let gapv = v(xcol.rbl) - v(vref)",
                    f"meas tran decided find v(q) at={DECIDE_NS - 0.05:.3f}n",
                    f"meas tran gap find gapv at={SENSE_NS:.3f}n",
                    f"echo offset_step{step} = $&gap decision $&decided",
                    f"if decided > {vdd / 2}", "set high = $middlev", "else", "set low = $middlev", "end"]
    control += ["echo gulf_done", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def sense_offset(header, netlist, pattern, code, vdd, vref, folder, name):
    """In-situ sense offset: the RBL - VREF at SAE where the decision turns, kickback included."""
    text = sim.run(offset_deck(header, netlist, pattern, code, vdd, vref), folder, name)
    ones, zeros = [], []
    for step in range(OFFSET_STEPS):
        found = [line for line in text.split("\n") if line.startswith(f"offset_step{step} = ")]
        if len(found) != 1:
            raise sim.SimulationError(f"{name}: step {step} of the offset search was not measured")
        words = found[0].split()
        try:
            gap, decided = float(words[2]), float(words[4])
        except (IndexError, ValueError):
            raise sim.SimulationError(f"{name}: unreadable step: {found[0]}") from None
        (ones if decided > vdd / 2 else zeros).append(gap)
    if not ones or not zeros:
        raise sim.SimulationError(f"{name}: offset outside +/-{OFFSET_SPAN * 1e3:.0f} mV (decisions all one way)")
    return (min(ones) + max(zeros)) / 2
