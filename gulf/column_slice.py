"""A column slice of the macro: control, decoder, sense delay, reference, one column, VREF loaded by 16 SAs."""
import fcntl
import hashlib
import json
import re
from pathlib import Path

import numpy as np

from gulf import sim, stimulus, waves, wires
from gulf.stimulus import Cycle

ROWS = 16
CODES = 8
MID_CODE = 4
TRIM_CODE = 7
TRIM_VDD = 0.8
TRIM_TEMP = 27
ROOT = Path(__file__).resolve().parent.parent

# Gate loads of the 15 columns that the slice leaves out, from kit devices at tt: access gate 0.47 fF,
# write precharge 3.0 fF, write driver 3.0 fF and data flop 1.3 fF on each clock phase a column.
# Their read gates and read precharge are on the stand-in bitline below.
# Their wire is theirs as drawn and extracted, with what lies outside the columns (gulf/wires.py).
OTHER_COLUMNS = {"wwl": 14, "pre_b": 45, "wen": 45, "clock": 20}
LOAD_COLUMNS = 15
RBL_WIRE_FF = wires.COLUMN_BITLINE_FF["RBL"]
# What the other 15 columns read: 'zeros' (their read stacks on) or 'ones' (off). The zeros pattern
# moves their amplifiers' inputs and kicks furthest from the tested column's, and was the worse of
# the two at tt, so every slice uses it.
LOAD_PATTERN = "zeros"


def bus(name, count):
    return " ".join(f"{name}{index}" for index in range(count))


def node(inner, extracted):
    """A node inside the slice's column; the extracted column is flat and names x1.n as x1_n."""
    return sim.column_node("xcol", inner, extracted)


def cell_node(row, side="q", extracted=False):
    return node(f"xc{row}.{side}", extracted)


def core(reference="VREF", shift=False):
    """Reference, column and the 16 sense amplifiers on VREF, first in every slice deck.

    ngspice draws mismatch instance by instance in netlist order, so decks that
    begin with these same lines hold the same sample of these blocks. The
    column's SA takes its reference from the net named, which the window decks
    tie to VREF through a series offset source. With shift, the string's tap
    reaches VREF through a source that moves the reference of all 16 SAs.
    """
    lines = [
        f"xref REF_EN TRIM0 TRIM1 TRIM2 {'VTAP' if shift else 'VREF'} VDD 0 gulf_ref",
        f"xcol {bus('WWL', ROWS)} {bus('RWL', ROWS)} PRE_B WEN D_L0 SAE {reference} Q VDD 0 gulf_column",
        "cq Q 0 20f",
    ]
    # the other 15 SAs load VREF and SAE from the stand-in of their bitlines
    lines += ["xsaload RBLX VREF SAE QX VDD 0 gulf_sa_load", f"cqx QX 0 {LOAD_COLUMNS * 20}f"]
    lines += [f"cvref VREF 0 {wires.across_ff('VREF', LOAD_COLUMNS)}f",
              f"csae SAE 0 {wires.across_ff('SAE', LOAD_COLUMNS)}f"]
    lines += load_bitline(LOAD_PATTERN)
    if shift:
        lines.append("vshift VREF VTAP dc 0")
    return lines


def load_bitline(pattern):
    """The other 15 columns' read bitlines as one: kit devices with m = 15, reading all '0' or all '1'.

    Each row has its access device; one storage device stands for the cells of the row
    being read, since only one read wordline is high at a time.
    """
    if pattern not in ("zeros", "ones"):
        raise sim.SimulationError(f"load pattern {pattern!r}: not zeros or ones")
    bit = "VDD" if pattern == "zeros" else "0"
    lines = [f"xlpre RBLX PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u m={LOAD_COLUMNS}",
             f"xlstore RXX {bit} 0 0 sg13_lv_nmos w=0.6u l=0.15u m={LOAD_COLUMNS}",
             f"crblx RBLX 0 {LOAD_COLUMNS * RBL_WIRE_FF:.1f}f"]
    lines += [f"xlread{row} RBLX RWL{row} RXX 0 sg13_lv_nmos w=0.6u l=0.15u m={LOAD_COLUMNS}" for row in range(ROWS)]
    return lines


def load_amplifiers(netlist):
    """The other columns' sense amplifiers as one gulf_sa whose kit devices all carry m = 15.

    Their inputs sit at the same levels and they switch together, so one copy
    with every device multiplied loads VREF and SAE as the 15 do, at a third of
    a slice's devices. Their mismatch is one draw, which does not reach the
    tested column's decision.
    """
    cells = subcircuits(Path(netlist).read_text())
    if "gulf_sa" not in cells:
        raise sim.SimulationError(f"{Path(netlist).name}: no gulf_sa to copy for the load amplifiers")
    ports, body = cells["gulf_sa"]
    lines = [f".subckt gulf_sa_load {' '.join(ports)}"]
    for words in body:
        if not words[0].lower().startswith("x") or any(word.lower().startswith("m=") for word in words):
            raise sim.SimulationError(f"gulf_sa: cannot multiply {' '.join(words)}")
        lines.append(" ".join(words + [f"m={LOAD_COLUMNS}"]))
    return lines + [".ends gulf_sa_load"]


def pattern_ics(pattern, vdd, vref, shift=False, extracted=False):
    """Cell states by initial condition, bitlines precharged, VREF and the SAs' samples of it settled.

    The cmim plates behind the kit model's series resistor have no condition: the operating point
    that starts every slice settles them to their terminal's level.
    """
    ics = [f".ic v({cell_node(row, 'q', extracted)})={pattern[row] * vdd} "
           f"v({cell_node(row, 'qb', extracted)})={(1 - pattern[row]) * vdd}" for row in range(ROWS)]
    ics.append(f".ic v(xcol.rbl)={vdd} v(xcol.wbl)={vdd} v(xcol.wblb)={vdd} v(RBLX)={vdd}")
    nodes = ["VREF", sa_reference(extracted), "xsaload.ini"]
    if shift:
        nodes.append("VTAP")
    ics += [f".ic v({node})={vref:.5f}" for node in nodes]
    return ics


SENSE_DELAY = "xsed SAE_S RREP SAE VDD 0 gulf_sedelay"
KIT_RESISTORS = ("rppd", "rhigh", "rsil")
REFERENCE = "xref REF_EN TRIM0 TRIM1 TRIM2 VREF VDD 0 gulf_ref"


def circuit(pattern, vdd, vref, reference="VREF", shift=False, extracted=False, decoder="gulf_rowdec"):
    """The whole slice: the core and sense delay, then control and decoder with the other columns' loads."""
    # the sense delay follows the core, so the margin decks, which drop control and decoder, keep its sample
    lines = core(reference, shift) + [SENSE_DELAY] + [
        f"xctrl CLK EN WE {bus('A', 4)} WREP RREP EN_L WE_L {bus('A_L', 4)} PRE_B WLEN WEN SAE_S REF_EN CKB CKI VDD 0 "
        "gulf_ctrl",
        "xdff0 D0 CKB CKI D_L0 DM0 VDD 0 gulf_dff",
        f"cckb CKB 0 {OTHER_COLUMNS['clock']}f", f"ccki CKI 0 {OTHER_COLUMNS['clock']}f",
        f"cwd D_L0 0 {wires.HOP_FF}f",
        f"xdec {bus('A_L', 4)} WE_L WLEN {bus('WWL', ROWS)} {bus('RWL', ROWS)} WREP RREP VDD 0 {decoder}",
    ]
    return lines + control_loads() + pattern_ics(pattern, vdd, vref, shift, extracted)


def control_loads():
    """The other columns' gates and the wires on the nets that control and decoder drive."""
    lines = []
    for row in range(ROWS):
        lines.append(f"cwwl{row} WWL{row} 0 {OTHER_COLUMNS['wwl'] + wires.across_ff('WWL', LOAD_COLUMNS):.1f}f")
        lines.append(f"crwl{row} RWL{row} 0 {wires.across_ff('RWL', LOAD_COLUMNS)}f")
    lines += [f"cpre PRE_B 0 {OTHER_COLUMNS['pre_b'] + wires.across_ff('PRE_B', LOAD_COLUMNS):.1f}f",
              f"cwen WEN 0 {OTHER_COLUMNS['wen'] + wires.across_ff('WEN', LOAD_COLUMNS):.1f}f"]
    return lines


# A wordline driver's gate load on each of its three inputs (enable, low and high predecode), from an
# AC run of gulf_rowdec_driver at tt, 85 C, 0.8 V: 2.4 to 2.8 fF over the input states
DRIVER_INPUT_FF = 2.6
DRIVER = re.compile(r"^x([wr])w(\d+)$")


def slice_decoder(netlist, rows):
    """gulf_rowdec with only the wordline drivers of the rows a slice uses, as gulf_rowdec_slice.

    Each driver left out leaves its gate load on its three inputs, and its pull-down, held on, on
    its wordline, so the predecode and enable lines and the idle wordlines see what they see in the
    macro. A slice reads two rows, so 30 of the 32 drivers (7 of their 8 devices each) go.
    """
    cells = subcircuits(Path(netlist).read_text())
    if "gulf_rowdec" not in cells or "gulf_rowdec_driver" not in cells:
        raise sim.SimulationError(f"{Path(netlist).name}: no gulf_rowdec and gulf_rowdec_driver to cut a slice's from")
    ports, body = cells["gulf_rowdec"]
    driver_ports, driver = cells["gulf_rowdec_driver"]
    pull_down = [words for words in driver if words[0].lower() == "xnd"]
    if driver_ports != ["en", "pl", "ph", "wl", "vdd", "vss"] or len(pull_down) != 1:
        raise sim.SimulationError("gulf_rowdec_driver: not the driver a slice's decoder is cut from")
    sizes = pull_down[0][5:]
    lines = [f".subckt gulf_rowdec_slice {' '.join(ports)}"]
    kept = 0
    for words in body:
        found = DRIVER.match(words[0].lower())
        if not found or int(found.group(2)) in rows:
            lines.append(" ".join(words))
            kept += bool(found)
            continue
        en, low, high, line = words[1:5]
        name = words[0].lower()
        lines += [f"c{name}_{pin} {net} VSS {DRIVER_INPUT_FF}f" for pin, net in (("en", en), ("pl", low), ("ph", high))]
        lines.append(f"x{name}_hold {line} VDD VSS VSS {' '.join(sizes)}")
    if kept != 2 * len(rows):
        raise sim.SimulationError(f"gulf_rowdec: {kept} drivers kept for rows {sorted(rows)}, not two a row")
    return lines + [".ends gulf_rowdec_slice"]


def trim_sources(code, vdd):
    """Static TRIM pins, as from fuses, through a source impedance."""
    lines = []
    for bit in range(3):
        level = (code >> bit) & 1
        lines.append(f"vtrim{bit} trim{bit}_src 0 dc {level * vdd}")
        lines.append(f"rtrim{bit} trim{bit}_src TRIM{bit} {stimulus.PIN_OHMS}")
    return lines


SETTLE_NS = 14.0
# the pins a slice drives: one data flop, that of its column
SLICE_PINS = ["en", "we", "a0", "a1", "a2", "a3", "d0"]


def deck(header, netlist, cycles, pattern, code, vdd, vref, saves, measures, reference="VREF", shift=False,
         nodesets=(), extra=()):
    """A slice deck: header, cells, stimulus and a transient that ends once the last read has latched.

    The transient starts from an operating point that holds the initial conditions, so every
    device's charge, and the reference behind the SAs' isolating resistors, starts settled.
    extra holds further element lines, such as a source that holds a net.
    """
    stop = stimulus.rise_ns(len(cycles) - 1) + SETTLE_NS
    extracted = sim.column_extracted(netlist)
    rows = {cycle.row for cycle in cycles if cycle.enable}
    lines = ["* gulf column slice", header.rstrip(), f".include {netlist}",
             *sim.level_includes(netlist, "gulf_column"), *load_amplifiers(netlist), *slice_decoder(netlist, rows),
             "vdd VDD 0 dc {vdd}"]
    lines += circuit(pattern, vdd, vref, reference, shift, extracted, "gulf_rowdec_slice")
    lines += latch_ics(pattern, cycles, vdd, extracted) + flop_ics(cycles, vdd) + list(nodesets) + list(extra)
    if reference != "VREF":
        lines.append(f"voffset {reference} VREF dc 0")
    lines += stimulus.sources(cycles, vdd, SLICE_PINS)
    lines += trim_sources(code, vdd)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves),
              f"tran 0.05n {stop:.3f}n 0 {stimulus.STEP_LIMIT_NS}n", *measures, "echo gulf_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# the slice's flops: gulf_ctrl's, named after their pins, and its column's data flop
FLOPS = {"en": ("xctrl.xfen", "xctrl.enm", "EN_L"), "we": ("xctrl.xfwe", "xctrl.wem", "WE_L"),
         **{f"a{bit}": (f"xctrl.xfa{bit}", f"xctrl.am{bit}", f"A_L{bit}") for bit in range(4)},
         "d0": ("xdff0", "DM0", "D_L0")}


def flop_ics(cycles, vdd):
    """Every flop of the slice holding its pin's first level, as if it had captured it already.

    At 27 C the operating point's gmin stepping failed on the free flops, and source stepping took
    three times as long.
    """
    first = {pin: levels[0] for pin, levels in stimulus.pins(cycles).items()}
    lines = []
    for pin, (instance, master, output) in FLOPS.items():
        level = first[pin] * vdd
        lines.append(f".ic v({instance}.m1)={level} v({master})={vdd - level} v({instance}.s1)={vdd - level} "
                     f"v({output})={level}")
    return lines


def latch_ics(pattern, cycles, vdd, extracted=False):
    """The SA's output latch set against the first read's bit, so that a read that does not decide fails."""
    first = next((cycle for cycle in cycles if cycle.enable and not cycle.write), None)
    if first is None:
        return []
    bit = pattern[first.row]
    return [f".ic v({node('xsa.qi', extracted)})={(1 - bit) * vdd} v({node('xsa.qbi', extracted)})={bit * vdd}"]


def read_cycles(rows):
    """One read a row, EN high throughout."""
    return [Cycle(enable=True, row=row) for row in rows]



def read_windows(cycles):
    """Each read's index and cycle, and its window from its CLK rise to the next."""
    for index, cycle in enumerate(cycles):
        if cycle.enable and not cycle.write:
            start = stimulus.rise_ns(index) * 1e-9
            yield index, cycle, start, start + stimulus.PERIOD_NS * 1e-9


def sense_instant(time, sae, vdd, index, cycle, start, end):
    """Where SAE rises through a tenth of VDD in a read's window; a read without it fails."""
    sense = waves.crossing(time, sae, 0.1 * vdd, True, start, end)
    if sense is None:
        raise sim.SimulationError(f"cycle {index}: SAE never rose on the read of row {cycle.row}")
    return sense


def reference_levels(header, netlist, vdd, folder, name):
    """Settled VREF of every code, from ops of the reference alone.

    The reference is the first instance of every slice deck, so this deck draws the same mismatch for it.
    """
    lines = ["* gulf reference codes", header.rstrip(), f".include {netlist}", "vdd VDD 0 dc {vdd}",
             REFERENCE, f"ven ren_src 0 dc {vdd}",
             f"ren ren_src REF_EN {stimulus.PIN_OHMS}"]
    lines += trim_sources(0, vdd)
    control = [".control"]
    for code in range(CODES):
        for bit in range(3):
            control.append(f"alter vtrim{bit} dc = {((code >> bit) & 1) * vdd}")
        control += ["op", f"echo vref_code{code} = $&v(vref)", f"print all > {name}_op{code}.txt"]
    control += ["echo gulf_done", ".endc", ".end"]
    text = sim.run("\n".join(lines + control) + "\n", folder, name)
    found = sim.values(text)
    missing = [code for code in range(CODES) if f"vref_code{code}" not in found]
    if missing:
        raise sim.SimulationError(f"{name}: no VREF for codes {missing}")
    return [found[f"vref_code{code}"] for code in range(CODES)]


def reference_nodesets(folder, name, code):
    """The reference's inner nodes at a code, from reference_levels' operating point, as .nodeset lines.

    A slice's operating point starts its Newton iterations there: from 0 V the string and mux
    nodes were thrown past the rppd model's vmax, and gmin stepping failed or not with the order
    of a capacitor's line. Nets between string units alone are left out, as in state_nets.
    """
    path = Path(folder) / f"{name}_op{code}.txt"
    if not path.exists():
        raise sim.SimulationError(f"{path.name}: missing, no operating point of the reference at code {code}")
    cells = subcircuits((ROOT / "cells" / "gulf_ref.spice").read_text())
    between = {net for net, only in net_kinds([REFERENCE], cells).items() if only}
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=" or not words[0].startswith("xref.") or "#" in words[0]:
            continue
        if words[0] in between:
            continue
        try:
            level = float(words[2])
        except ValueError:
            raise sim.SimulationError(f"{path.name}: unreadable line: {line}") from None
        lines.append(f".nodeset v({words[0]})={level:.6f}")
    if not lines:
        raise sim.SimulationError(f"{path.name}: no node of the reference")
    return lines


def choose_code(passing):
    """Midpoint of the passing codes; None when fewer than two pass or they have a gap."""
    if len(passing) < 2 or passing != list(range(passing[0], passing[-1] + 1)):
        return None
    return (passing[0] + passing[-1]) // 2


def trim(header, netlist, folder):
    """Trim on the slice at 0.8 V and 27 C: rows 0 to 14 hold 0, row 15 holds 1, as production does.

    The transient reads both rows at the top code. The '1' edge is the '1' read's level as the
    amplifier sees it at SAE's 50% point, referred to the settled reference. On the '0' side each
    code is judged at that code: the '0' read is decided again with the reference of all 16
    amplifiers shifted to the code's settled level, and the codes are halved down to the lowest one
    that still reads right.
    """
    header = sim.header_at(header, vdd=TRIM_VDD, temp=TRIM_TEMP)
    pattern = {row: int(row == 15) for row in range(ROWS)}
    cycles = read_cycles([15, 0])
    settled = reference_levels(header, netlist, TRIM_VDD, folder, "trim_reference")
    extracted = sim.column_extracted(netlist)
    state = branch_nets(netlist, shift=True)
    saves = branch_saves(state, extracted)
    text = deck(header, netlist, cycles, pattern, TRIM_CODE, TRIM_VDD, settled[TRIM_CODE], saves,
                ["wrdata trim_slice.txt " + " ".join(saves)], shift=True,
                nodesets=reference_nodesets(folder, "trim_reference", TRIM_CODE))
    sim.run(text, folder, "trim_slice")
    reads = branch_points(sim.read_table(Path(folder) / "trim_slice.txt"), cycles, TRIM_VDD, state, extracted)
    one = next(read for read in reads if read["row"] == 15)
    zero = next(read for read in reads if read["row"] == 0)
    one_edge = settled[TRIM_CODE] + one["gap_sense"]
    result = {"code": None, "passing": [], "v_zero": zero["rbl"], "v_one": one["rbl"], "zero_code": None,
              "one_edge": one_edge, "vref_codes": settled}
    if not (read_right(one["q"], 1, TRIM_VDD) and read_right(zero["q"], 0, TRIM_VDD)):
        return result

    # the '0' side: the lowest code whose level still reads row 0 right
    shifts = [level - settled[TRIM_CODE] for level in settled]
    search = code_search(zero["decision_s"] - zero["branch_s"], TRIM_VDD, shifts, TRIM_CODE)
    log = sim.run(branch_deck(header, netlist, TRIM_CODE, TRIM_VDD, zero, "vshift") + "\n".join(search) + "\n",
                  folder, "trim_codes_0")
    zero_code = lowest_right_code(log, TRIM_VDD, TRIM_CODE, "trim_codes_0")
    passing = [code for code in range(zero_code, CODES) if settled[code] < one_edge]
    return dict(result, code=choose_code(passing), passing=passing, zero_code=zero_code)


# where the runs of one bench keep the trims of their dies, beside their run folders
TRIMS = "trims"


def die_key(header, netlist):
    """What fixes a die's trim: the trim condition's header, less its comment lines, and the netlist's text.

    The header names the corner's models and the mismatch seed; its supply and temperature are the
    trim's own, whatever the run's. Runs of one bench with equal keys hold the same die, and their
    trim decks are the same text but for the run folder's path.
    """
    lines = [line for line in sim.header_at(header, vdd=TRIM_VDD, temp=TRIM_TEMP).splitlines()
             if line.strip() and not line.lstrip().startswith("*")]
    text = "\n".join(lines) + "\n" + Path(netlist).read_text()
    return hashlib.sha256(text.encode()).hexdigest()[:20]


def die_trim(header, netlist, folder):
    """The die's trim, run once for all the runs of one bench that hold that die.

    Production trims each die once, at 0.8 V and 27 C, and reads it at every condition after.
    The runs of a bench that sample one die (one corner and seed at several supplies and
    temperatures) would each run the same three trim decks, so the first run to
    reach the die trims in its own folder and leaves the result beside the run folders; the others
    wait for it under a lock and read it. A trim that raised leaves nothing, and the next run of
    that die trims again.
    """
    folder = Path(folder)
    store = folder.parent / TRIMS
    store.mkdir(exist_ok=True)
    key = die_key(header, netlist)
    result = store / f"{key}.json"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.exists():
            try:
                found = json.loads(result.read_text())
                trimmed, source = found["trim"], found["folder"]
            except (ValueError, KeyError, TypeError):
                raise sim.SimulationError(f"{result.name}: unreadable trim of die {key}") from None
            print(f"trim: die {key}, trimmed in run {source}", flush=True)
            return trimmed
        trimmed = trim(header, netlist, folder)
        written = result.with_suffix(".part")
        written.write_text(json.dumps({"folder": folder.name, "trim": trimmed}))
        written.rename(result)
        print(f"trim: die {key}, trimmed in this run", flush=True)
        return trimmed


def code_search(stop, vdd, shifts, top):
    """Control block that halves the codes below top for the lowest one at which a '0' still reads right.

    top reads right already. Each step shifts the reference by that code's shift and is judged at its
    end; the steps form a tree written out in full, three deep for eight codes.
    """
    judge = f"{stop * 1e9:.4f}n"

    right = f"q_end < {RAIL_FRACTION * vdd:.4f}"
    wrong = f"q_end >= {RAIL_FRACTION * vdd:.4f}"

    # ngspice loses its way in an if whose branch is empty, so a leaf's empty branch is left out
    def node(low, high):
        if high - low <= 1:
            return []
        middle = (low + high) // 2
        below, above = node(low, middle), node(middle, high)
        step = [f"alter vshift dc = {shifts[middle]:.6f}", f"tran 0.05n {(stop + 0.05e-9) * 1e9:.4f}n 0 0.5n",
                f"meas tran q_end find v(q) at={judge}", f"echo code_step = {middle} $&q_end"]
        if below and above:
            return step + [f"if {right}", *below, "else", *above, "end"]
        if below or above:
            return step + [f"if {right if below else wrong}", *(below or above), "end"]
        return step

    return [".control", "save v(q)", *node(-1, top), "echo gulf_done", ".endc", ".end"]


def lowest_right_code(text, vdd, top, name):
    """The lowest code that reads the '0' right, from a code search; every right code must lie above every wrong one."""
    right, wrong = [top], []
    for line in text.split("\n"):
        if not line.startswith("code_step = "):
            continue
        words = line.split()
        try:
            code, q = int(words[2]), float(words[3])
        except (IndexError, ValueError):
            raise sim.SimulationError(f"{name}: unreadable step: {line}") from None
        if not np.isfinite(q) or code not in range(top):
            raise sim.SimulationError(f"{name}: unreadable step: {line}")
        (right if read_right(q, 0, vdd) else wrong).append(code)
    if wrong and max(wrong) >= min(right):
        raise sim.SimulationError(f"{name}: code {max(wrong)} reads wrong but code {min(right)} reads right")
    lowest = min(right)
    if lowest > 0 and lowest - 1 not in wrong:
        raise sim.SimulationError(f"{name}: the search stopped at code {lowest} without judging code {lowest - 1}")
    return lowest


# --- Read margin ---------------------------------------------------------------

REFERENCE_INPUT = "VSENSE"


def sa_reference(extracted):
    """The node the SA's reference-side input device sees, behind its isolating resistor."""
    return node("xsa.ini", extracted)


def margin_saves(extracted):
    """What the margin decks save and the branch points read: SAE, the SA's inputs and outputs, Q."""
    return ["v(sae)", "v(vref)", f"v({sa_reference(extracted)})", "v(xcol.rbl)", "v(q)",
            f"v({node('xsa.op', extracted)})", f"v({node('xsa.on', extracted)})"]


# nets that control and decoder drive; the margin decks replay them from the slice
CONTROL_NETS = ["SAE_S", "RREP", "PRE_B", "WEN", "REF_EN", "D_L0"] + \
    [f"{name}{row}" for name in ("WWL", "RWL") for row in range(ROWS)]


def behind(source, extracted):
    """Nets behind a margin source: the margin decks leave them free at the operating point, so they
    settle through the SAs' isolating resistors to the level the source sets."""
    if source not in ("voffset", "vshift"):
        raise sim.SimulationError(f"margin source {source!r}: not voffset or vshift")
    if source == "voffset":
        return ["vsense", sa_reference(extracted)]
    return ["vref", sa_reference(extracted), "xsaload.ini"]


BRANCH_LEAD_NS = 0.2
# Q is judged this long after SAE has fallen through a tenth of VDD, past the output buffer's delay
JUDGE_LAG_NS = 0.1
REPLAY_OHMS = 10
# each PWL knot is a breakpoint: at 2 mV an idle wordline keeps two knots, and margins moved one search step at most
REPLAY_TOLERANCE = 2e-3
RAIL_FRACTION = 0.1
MARGIN_BRACKET = 0.03
MARGIN_STEPS = 9
MARGIN_RESOLUTION = 0.004


def replay_source(net, times, values):
    """A net driven as the slice drove it, through a small resistance.

    Every knot is a breakpoint, so the solver never steps across an edge of the replayed wave.
    """
    knots = " ".join(f"{time * 1e9:.5f}n {volts:.5f}" for time, volts in zip(times, values))
    return [f"vreplay_{net} {net}_replay 0 pwl({knots})", f"rreplay_{net} {net}_replay {net} {REPLAY_OHMS}"]


def unique(names):
    """Vector names in order, each once whatever its case."""
    seen, kept = set(), []
    for name in names:
        if name.lower() not in seen:
            seen.add(name.lower())
            kept.append(name)
    return kept


def branch_saves(state, extracted=False):
    """What a slice saves so that its reads can be decided again: margin nodes, replayed nets and state."""
    return unique(margin_saves(extracted) + [f"v({net.lower()})" for net in CONTROL_NETS] + [f"v({net})" for net in state])


def statements(text):
    """Netlist statements as word lists: continuation lines joined, comments dropped."""
    found = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise sim.SimulationError(f"netlist: continuation with nothing to continue: {line}")
            found[-1] += line[1:].split()
        else:
            found.append(line.split())
    return found


def subcircuits(text):
    """Each .subckt of a netlist by name: its ports and the statements inside."""
    cells, name = {}, None
    for words in statements(text):
        key = words[0].lower()
        if key == ".subckt":
            name = words[1].lower()
            cells[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif key.startswith(".ends"):
            name = None
        elif name is not None and not key.startswith("."):
            cells[name][1].append(words)
    return cells


def element_nodes(words):
    """The nodes of one element line and, for an instance, the subcircuit it calls."""
    kind = words[0][0].lower()
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise sim.SimulationError(f"netlist: instance without nodes: {' '.join(words)}")
        return plain[:-1], plain[-1].lower()
    if kind in "rclvid":
        return words[1:3], None
    if kind == "m":
        return words[1:5], None
    raise sim.SimulationError(f"netlist: element kind not handled: {' '.join(words)}")


def net_kinds(lines, cells):
    """Every net that the lines given and the project cells below them hold, as ngspice names them,
    with whether kit resistors alone touch it."""
    found = {}

    def walk(body, prefix, ports):
        for words in body:
            nodes, model = element_nodes(words)
            # ground is global inside a subcircuit too
            nets = ["0" if node == "0" else ports.get(node.lower(), prefix + node.lower()) for node in nodes]
            for net in nets:
                found.setdefault(net, set()).add(model in KIT_RESISTORS)
            if model in cells:
                names, inner = cells[model]
                if len(names) != len(nets):
                    raise sim.SimulationError(f"netlist: {words[0]} gives {len(nets)} nodes to {model}'s "
                                              f"{len(names)} ports")
                walk(inner, f"{prefix}{words[0].lower()}.", dict(zip(names, nets)))

    walk(statements("\n".join(lines)), "", {})
    return {net: kinds == {True} for net, kinds in found.items()}


def state_nets(lines, cells):
    """Every net that the lines given and the project cells below them hold, as ngspice names them.

    Kit subcircuits (MOS, rppd, cmim) are not entered: their inner nodes sit
    behind resistors, and the operating point solves them. A net between kit
    resistors alone is left out too: under KLU an .ic or .nodeset on it stops
    the run ('out of memory'), and the operating point solves it as well.
    """
    return [net for net, between in net_kinds(lines, cells).items() if net not in ("0", "vdd") and not between]


def branch_nets(netlist, shift=False):
    """The nets that hold a margin deck's state: those of the core and the sense delay, less replayed ones."""
    levels = "" if sim.column_extracted(netlist) else (ROOT / "cells" / "gulf_column.spice").read_text()
    cells = subcircuits(Path(netlist).read_text() + levels +
                        "\n".join(load_amplifiers(netlist)))
    skip = {net.lower() for net in CONTROL_NETS} | {REFERENCE_INPUT.lower()}
    reference = "VREF" if shift else REFERENCE_INPUT
    return [net for net in state_nets(core(reference, shift) + [SENSE_DELAY], cells) if net not in skip]


def thinned(time, wave, tolerance=2e-4):
    """Knots of a piecewise-linear copy of a wave, within the tolerance (volts) of every sample."""
    keep = [0]
    anchor = 0
    for index in range(2, len(time)):
        span = slice(anchor + 1, index)
        line = np.interp(time[span], [time[anchor], time[index]], [wave[anchor], wave[index]])
        if np.max(np.abs(line - wave[span])) > tolerance:
            keep.append(index - 1)
            anchor = index - 1
    keep.append(len(time) - 1)
    return time[keep], wave[keep]


def branch_points(table, cycles, vdd, state, extracted=False):
    """For each read of the slice: the real decision, and the state and control waves to decide it again.

    The branch is taken just before SAE starts to rise, while every SA is held in
    reset. The output latch takes the decision only while SAE is high, so the read
    is judged just after SAE has fallen through a tenth of VDD, and the output
    must be near a rail there. The levels and the sense gap (RBL less the SA's
    reference input) are taken at SAE's 50% point; the margin search starts from
    the input difference where the first StrongARM output has fallen a tenth of VDD.
    """
    controls = [f"v({net.lower()})" for net in CONTROL_NETS]
    probes = margin_saves(extracted)
    column = sim.columns(table, ["time"] + probes + controls + [f"v({net})" for net in state])
    sae, vref, reference, rbl, q, op, on = (column[probe] for probe in probes)
    lower = np.minimum(op, on)
    time = column["time"]
    gap = rbl - reference
    found = []
    for index, cycle, start, end in read_windows(cycles):
        sense = sense_instant(time, sae, vdd, index, cycle, start, end)
        rise = waves.crossing(time, sae, 0.02 * vdd, True, start, end)
        half = waves.crossing(time, sae, vdd / 2, True, start, end)
        if rise is None or half is None:
            raise sim.SimulationError(f"cycle {index}: SAE never rose on the read of row {cycle.row}")
        closed = waves.crossing(time, sae, RAIL_FRACTION * vdd, False, half, end)
        if closed is None:
            raise sim.SimulationError(f"cycle {index}: SAE never fell after the read of row {cycle.row}")
        decision = closed + JUDGE_LAG_NS * 1e-9
        decided = waves.crossing(time, lower, (1 - RAIL_FRACTION) * vdd, False, sense, decision)
        if decided is None:
            raise sim.SimulationError(f"cycle {index}: the sense amplifier never moved on the read of row {cycle.row}")
        branch = rise - BRANCH_LEAD_NS * 1e-9
        inside = (time > branch) & (time < decision + 0.1e-9)
        replay = {}
        for net, name in zip(CONTROL_NETS, controls):
            times = np.concatenate(([branch], time[inside], [decision + 0.1e-9]))
            values = np.interp(times, time, column[name])
            replay[net] = thinned(times - branch, values, REPLAY_TOLERANCE)
        found.append({"row": cycle.row, "branch_s": branch, "sense_s": half, "decided_s": decided,
                      "decision_s": decision,
                      "q": waves.level_at(time, q, decision),
                      "rbl": waves.level_at(time, rbl, half),
                      "vref": waves.level_at(time, vref, half),
                      "gap_sense": waves.level_at(time, gap, half),
                      "gap": waves.level_at(time, gap, decided),
                      "state": {net: waves.level_at(time, column[f"v({net})"], branch) for net in state},
                      "replay": replay})
    return found


def read_margins(header, netlist, vdd, folder, code, one_row, zero_row, prefix):
    """Read a held '1' under the hottest leakage, then a '0', and search each read's offset margin.

    Every row but the '1' row holds 0, so 15 read stacks leak onto RBL during the '1' read.
    Returns the settled reference codes, the branch points of both reads, their margins and the
    slice's waveform table.
    """
    pattern = {row: int(row == one_row) for row in range(ROWS)}
    cycles = read_cycles([one_row, zero_row])
    settled = reference_levels(header, netlist, vdd, folder, f"{prefix}_reference")
    extracted = sim.column_extracted(netlist)
    state = branch_nets(netlist)
    saves = branch_saves(state, extracted)
    text = deck(header, netlist, cycles, pattern, code, vdd, settled[code], saves,
                [f"wrdata {prefix}_slice.txt " + " ".join(saves)], REFERENCE_INPUT,
                nodesets=reference_nodesets(folder, f"{prefix}_reference", code))
    sim.run(text, folder, f"{prefix}_slice")
    table = sim.read_table(Path(folder) / f"{prefix}_slice.txt")
    reads = branch_points(table, cycles, vdd, state, extracted)
    for read in reads:
        bit = pattern[read["row"]]
        if not read_right(read["q"], bit, vdd):
            raise sim.SimulationError(f"row {read['row']} read {read['q']:.3f} V at its decision, not its bit {bit}")

    # search the series offset of each read until it reads wrong
    margins = {}
    for read in reads:
        bit = pattern[read["row"]]
        estimate = read["gap_sense"] if bit else -read["gap_sense"]
        name = f"{prefix}_margin_{bit}"
        print(f"{prefix}: margin of the '{bit}' read, row {read['row']}, about {estimate * 1e3:.1f} mV", flush=True)
        log = sim.run(margin_deck(header, netlist, code, vdd, read, bit, estimate), folder, name)
        margins[bit] = margin_from_log(log, bit, vdd, name)
    return {"settled": settled, "one": next(read for read in reads if read["row"] == one_row),
            "zero": next(read for read in reads if read["row"] == zero_row), "margins": margins,
            "table": table, "cycles": cycles}


def read_right(q, bit, vdd):
    """A read is right when the output sits within a tenth of VDD of the stored bit's rail."""
    return q > (1 - RAIL_FRACTION) * vdd if bit else q < RAIL_FRACTION * vdd


def margin_deck(header, netlist, code, vdd, read, bit, estimate, source="voffset"):
    """One read decided again from its branch state, a source searched until it reads wrong."""
    stop = read["decision_s"] - read["branch_s"]
    return branch_deck(header, netlist, code, vdd, read, source) + \
        "\n".join(margin_search(stop, vdd, bit, estimate, source)) + "\n"


def branch_deck(header, netlist, code, vdd, read, source):
    """The circuit of a read decided again from its branch state, up to its control block.

    Control and decoder are left out: their nets replay the slice through a
    small resistance, so the steps cost a fraction of the slice. voffset, in
    series with the tested SA's reference input, is that SA's offset; vshift,
    between the string's tap and VREF, moves the reference of all 16 SAs. Either
    raises the reference for a '1' and lowers it for a '0'. The nets behind the
    source have no initial condition, so each step's operating point settles
    them, through the SAs' isolating resistors, at the level the source sets.
    """
    free = behind(source, sim.column_extracted(netlist))
    shift = source == "vshift"
    lines = ["* gulf read margin", header.rstrip(), f".include {netlist}",
             *sim.level_includes(netlist, "gulf_column"), *load_amplifiers(netlist), "vdd VDD 0 dc {vdd}"]
    lines += core("VREF" if shift else REFERENCE_INPUT, shift) + [SENSE_DELAY]
    if not shift:
        lines.append(f"voffset {REFERENCE_INPUT} VREF dc 0")
    lines += control_loads() + trim_sources(code, vdd)

    # replay what control and decoder drove
    for net in CONTROL_NETS:
        lines += replay_source(net, *read["replay"][net])

    # hold every net but those behind the source at its branch level for the operating point
    lines += [f".ic v({net})={level:.6f}" for net, level in read["state"].items() if net not in free]
    return "\n".join(lines) + "\n"


def margin_search(stop, vdd, bit, estimate, source="voffset", resolution=MARGIN_RESOLUTION):
    """The control block that searches the offset source, each step a transient judged at its end."""
    sign = 1 if bit else -1

    # bracket the estimate, upper end first, and the lower end if the upper one read wrong; step up by
    # the bracket until a step reads wrong, then halve until the right and wrong offsets lie within the
    # resolution, and skip the steps left over
    judge = f"{stop * 1e9:.4f}n"
    right = f"q_end > {(1 - RAIL_FRACTION) * vdd:.4f}" if bit else f"q_end < {RAIL_FRACTION * vdd:.4f}"
    lower = max(estimate - MARGIN_BRACKET, 0.0)
    upper = lower + 2 * MARGIN_BRACKET
    control = [".control", "save v(q)", "set low = 0", f"set high = {vdd:.5f}", "set wrong = 0"]
    for step, fixed in enumerate([upper, lower] + [None] * MARGIN_STEPS):
        measure = [f"let applied = {sign} * $middlev", "set appliedv = $&applied",
                   f"alter {source} dc = $appliedv", f"tran 0.05n {(stop + 0.05e-9) * 1e9:.4f}n 0 0.5n",
                   f"meas tran q_end find v(q) at={judge}", f"echo margin_step{step} = $middlev $&q_end",
                   f"if {right}", "if $middlev > $low", "set low = $middlev", "end",
                   "else", "set wrong = 1", "if $middlev < $high", "set high = $middlev", "end", "end"]
        if fixed is not None:
            fixed_step = [f"set middlev = {fixed:.5f}", *measure]
            # the lower end tells something only when the upper one read wrong
            control += fixed_step if step == 0 else ["if $wrong > 0", *fixed_step, "else",
                                                     f"echo margin_step{step} = done", "end"]
            continue
        control += ["let width = $high - $low", f"if width > {resolution:.5f}",
                    "if $wrong > 0", "let middle = ($low + $high) / 2",
                    "else", f"let middle = $low + {2 * MARGIN_BRACKET:.5f}", "end",
                    "set middlev = $&middle", *measure,
                    "else", f"echo margin_step{step} = done", "end"]
    return control + ["echo gulf_done", ".endc", ".end"]


def margin_from_log(text, bit, vdd, name):
    """The largest offset that still reads right: midway between the closest right and wrong steps.

    Zero offset counts as right: the slice has read the bit right there. A step that the search
    skipped, once its right and wrong offsets lay within the resolution, prints done; so does the
    bracket's lower end after an upper end that read right.
    """
    steps = []
    for step in range(2 + MARGIN_STEPS):
        found = [line for line in text.split("\n") if line.startswith(f"margin_step{step} = ")]
        if len(found) != 1:
            raise sim.SimulationError(f"{name}: step {step} of the margin search was not measured")
        words = found[0].split()
        if words[2:] == ["done"] and (step >= 2 or (step == 1 and steps and read_right(steps[0][1], bit, vdd))):
            continue
        try:
            offset, q = float(words[2]), float(words[3])
        except (IndexError, ValueError):
            raise sim.SimulationError(f"{name}: unreadable step: {found[0]}") from None
        if not (np.isfinite(offset) and np.isfinite(q)):
            raise sim.SimulationError(f"{name}: unreadable step: {found[0]}")
        steps.append((offset, q))
    right = [0.0] + [offset for offset, q in steps if read_right(q, bit, vdd)]
    wrong = [offset for offset, q in steps if not read_right(q, bit, vdd)]
    if not wrong:
        raise sim.SimulationError(f"{name}: still reads right at {max(right) * 1e3:.1f} mV, the top of the search")
    if max(right) >= min(wrong):
        raise sim.SimulationError(f"{name}: reads right at {max(right) * 1e3:.1f} mV but wrong at "
                                  f"{min(wrong) * 1e3:.1f} mV")
    return (max(right) + min(wrong)) / 2
