import importlib.util
import os
import runpy
import shutil

import numpy as np
import pytest

from waveforms import table  # noqa: E402
from gulf import column_slice, sim, stimulus
from gulf.stimulus import Cycle

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases", "benches")
FAILED_LOGS = ["failed_run.log", "cut_off.log", "timestep.log"]
NS = 1e-9
VDD = 0.8
EDGE = 0.1 * NS
HEADER = "* tt vdd=0.8\n.option seed=1 method=gear\n.temp 27\n.param vdd=0.8\n"


def bench_path(name):
    return os.path.join(ROOT, "benches", f"{name}.py")


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", bench_path(name))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


macro = load("macro")
standby = load("standby")
window = load("window")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()




def edges(changes, start=0):
    """A 0/1 wave whose edges are EDGE long and centred on the given instants.

    A rising edge centred on c crosses a fraction f of VDD at c + (f - 1/2) EDGE, a falling one at c + (1/2 - f) EDGE.
    """
    points, level = [(0.0, start * VDD)], start
    for at, new in sorted(changes):
        points += [(at - EDGE / 2, level * VDD), (at + EDGE / 2, new * VDD)]
        level = new
    return points


def write_table(path, names, data):
    """As wrdata writes it: names in the deck's case on the first line."""
    header = " ".join(name.replace("v(clk)", "v(CLK)").replace("v(q", "v(Q") for name in names)
    np.savetxt(path, data, header=header, comments="", fmt="%.12e")


# --- the fake ngspice and the signoff environment -------------------------------

FAKE_NGSPICE = """#!/bin/sh
# prints the log kept for the deck's name, as ngspice -b DECK would print its run
name=$(basename "$2" .sp)
if [ -f "$GULF_TEST_LOGS/$name.log" ]; then cat "$GULF_TEST_LOGS/$name.log"; else cat "$GULF_TEST_LOGS/any.log"; fi
# and the reference's operating points that the deck prints to files
grep -o 'print all > [^ ]*' "$2" | while read -r _ _ _ file; do echo "xref.t0 = 5.0000000000e-01" > "$file"; done
"""


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    """A run folder, a header, and an ngspice on PATH that prints the logs placed in logs/."""
    folder, logs, tools = tmp_path / "run", tmp_path / "logs", tmp_path / "bin"
    for made in (folder, logs, tools):
        made.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("".join(open(os.path.join(ROOT, "cells", f"{cell}.spice")).read()
                                                  for cell in ("gulf_sa", "gulf_rowdec")))
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("GULF_TEST_LOGS", str(logs))
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_VDD", VDD), ("SIGNOFF_TEMP", 27)):
        monkeypatch.setenv(name, str(value))

    def place(**texts):
        for name, text in texts.items():
            (logs / f"{name}.log").write_text(text)
    place.folder = folder
    return place


def exits_non_zero(name, capsys, *words):
    with pytest.raises(SystemExit) as stopped:
        runpy.run_path(bench_path(name), run_name="__main__")
    assert stopped.value.code == 1
    err = capsys.readouterr().err
    assert err.startswith(f"{name}: ")
    for word in words:
        assert word in err
    return err


def printed(capsys):
    out = capsys.readouterr().out
    return {key: float(value) for key, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}


TRIMMED = {"code": 3, "passing": [1, 2, 3, 4, 5], "v_zero": 0.1, "v_one": 0.7, "vref_codes": []}


# === benches/macro.py ===========================================================

def test_macro_plan():
    plan = macro.cycles()
    assert len(plan) == 41
    assert not plan[0].enable and plan[-1].enable and not plan[-1].write
    writes = [c for c in plan if c.enable and c.write]
    reads = [c for c in plan if c.enable and not c.write]
    assert [c.row for c in writes] == list(range(16)) + [15, 0, 5, 10]
    assert [c.row for c in reads] == list(range(16)) + [15, 0, 5, 10]
    assert [c.data for c in writes[:2]] == [0xAAAA, 0x5555]
    assert [c.data for c in writes[16:]] == [0xAAAA, 0x5555, 0xAAAA, 0x5555]
    assert macro.checks(plan) == [17, 37]


def test_macro_expected_words_full_plan():
    expected, stored = macro.expected_words(macro.cycles())
    assert len(expected) == 20
    assert expected[17] == 0xAAAA and expected[18] == 0x5555 and expected[32] == 0x5555
    # the inverse, on rows 15, 0, 5 and 10
    assert [expected[index] for index in range(37, 41)] == [0xAAAA, 0x5555, 0xAAAA, 0x5555]
    assert stored[5] == 0xAAAA and stored[6] == 0xAAAA and stored[1] == 0x5555


def test_macro_expected_word_is_the_last_written():
    plan = [Cycle(True, write=True, row=2, data=0x1234), Cycle(True, row=2),
            Cycle(True, write=True, row=2, data=0x00FF), Cycle(False), Cycle(True, row=2), Cycle(True, row=7)]
    expected, stored = macro.expected_words(plan)
    assert expected == {1: 0x1234, 4: 0x00FF, 5: None}
    assert stored == {2: 0x00FF}


def storage_values(plan, vdd=VDD, off=None):
    """The storage checks' values: each cell at its written bit, or at a level given in off."""
    off = off or {}
    found = {}
    for index in macro.checks(plan):
        stored = macro.stored_before(plan, index)
        for row in range(16):
            for bit in range(16):
                name = f"c{index}_{row}_{bit}"
                found[name] = off.get(name, ((stored[row] >> bit) & 1) * vdd)
    return found


def as_log(found):
    return "".join(f"{name} = {value:.6e}\n" for name, value in found.items()) + "gulf_done\n"


def test_macro_storage_of_the_written_pattern_passes():
    plan = macro.cycles()
    macro.check_storage(storage_values(plan), plan, VDD)
    macro.check_storage(sim.values(as_log(storage_values(plan))), plan, VDD)


def test_macro_storage_within_a_fifth_of_vdd_passes():
    plan = macro.cycles()
    macro.check_storage(storage_values(plan, off={"c37_5_3": 0.85 * VDD, "c17_2_0": 0.15 * VDD}), plan, VDD)


@pytest.mark.parametrize("name, level, words", [
    # row 5 was inverted before cycle 37: bit 3 now holds 1, where its checkerboard held 0
    ("c37_5_3", 0.0, "before cycle 37: row 5 bit 3"),
    ("c17_2_1", 0.0, "before cycle 17: row 2 bit 1"),
    ("c17_2_0", 0.25 * VDD, "before cycle 17: row 2 bit 0"),
])
def test_macro_storage_of_a_lost_cell_fails(name, level, words):
    plan = macro.cycles()
    with pytest.raises(sim.SimulationError, match=words):
        macro.check_storage(storage_values(plan, off={name: level}), plan, VDD)


def test_macro_storage_check_not_measured_fails():
    plan = macro.cycles()
    found = storage_values(plan)
    del found["c37_10_15"]
    with pytest.raises(sim.SimulationError, match="c37_10_15 was not measured"):
        macro.check_storage(found, plan, VDD)


def test_macro_storage_of_nan_fails():
    plan = macro.cycles()
    text = as_log(storage_values(plan)).replace("c17_4_4 = 0.000000e+00", "c17_4_4 = nan")
    with pytest.raises(sim.SimulationError):
        macro.check_storage(sim.values(text), plan, VDD)


# --- macro.analyse, on synthetic tables -----------------------------------------

ACCESS = 1.3 * NS
PRE_GAP = 1.0 * NS
WEN_GAP = 1.0 * NS
WL_UP, WL_DOWN, PRE_OFF, SAE_UP, SAE_DOWN = 1.0, 10.0, 0.5, 3.0, 12.0
# CLK at the pin crosses half VDD this long after the source's edge
CLOCK_DELAY = 0.2 * NS


def macro_table(plan, access=None, pre_gap=None, wen_gap=None, wrong=None, no_sae=(), no_clock=False,
                no_pulse=(), wrong_line=(), no_wen=(), no_pre=()):
    """The macro's saved waves for a plan, with known figures.

    access maps a read's index, or (index, bit), to clock edge to Q at half VDD; pre_gap and wen_gap map an
    access to the time from its wordline's fall (to 10 % of VDD) to PRE_B and WEN falling to 90 %;
    wrong maps a read to the bits that latch the wrong value.
    """
    access, pre_gap, wen_gap, wrong = access or {}, pre_gap or {}, wen_gap or {}, wrong or {}
    stop = stimulus.stop_ns(plan) * NS
    clock = [] if no_clock else [(stimulus.rise_ns(i) * NS + CLOCK_DELAY, 1) for i in range(len(plan))] + \
        [((stimulus.rise_ns(i) + stimulus.PERIOD_NS / 2) * NS, 0) for i in range(len(plan))]
    lines = {f"{kind}{row}": [] for kind in ("wwl", "rwl") for row in range(16)}
    pre, wen, sae, q = [], [], [], {bit: [] for bit in range(16)}
    stored, level = {}, [0] * 16
    for index, cycle in enumerate(plan):
        if not cycle.enable:
            continue
        s = stimulus.rise_ns(index) * NS
        wl_down = s + WL_DOWN * NS
        kind = "wwl" if cycle.write else "rwl"
        if index in wrong_line:
            kind = "rwl" if cycle.write else "wwl"
        if index not in no_pulse:
            lines[f"{kind}{cycle.row}"] += [(s + WL_UP * NS, 1), (wl_down, 0)]
        if index not in no_pre:
            pre += [(s + PRE_OFF * NS, 1), (wl_down + pre_gap.get(index, PRE_GAP) + 0.8 * EDGE, 0)]
        if cycle.write:
            stored[cycle.row] = cycle.data
            if index not in no_wen:
                wen += [(s + PRE_OFF * NS, 1), (wl_down + wen_gap.get(index, WEN_GAP) + 0.8 * EDGE, 0)]
            continue
        if index not in no_sae:
            sae += [(s + SAE_UP * NS, 1), (s + SAE_DOWN * NS, 0)]
        target = stored[cycle.row] ^ wrong.get(index, 0)
        for bit in range(16):
            new = (target >> bit) & 1
            if new != level[bit]:
                q[bit].append((s + CLOCK_DELAY + access.get((index, bit), access.get(index, ACCESS)), new))
                level[bit] = new
    waves = {"v(clk)": edges(clock), "v(xdut.sae)": edges(sae), "v(xdut.pre_b)": edges(pre),
             "v(xdut.wen)": edges(wen)}
    waves.update({f"v(xdut.{name})": edges(changes) for name, changes in lines.items()})
    waves.update({f"v(q{bit})": edges(q[bit]) for bit in range(16)})
    return table(waves, stop)


def write(row, data):
    return Cycle(True, write=True, row=row, data=data)


def read(row):
    return Cycle(True, row=row)


# reads 3, 4 and 5: 0x00F0, then 0x0F0F (bits 0 to 3 and 8 to 11 rise, 4 to 7 fall), then 0x00F0 again
PLAN = [Cycle(False), write(3, 0x00F0), write(9, 0x0F0F), read(3), read(9), read(3), Cycle(False)]


@pytest.mark.parametrize("slow", [(4, 2), (5, 9), (4, 5)], ids=["rising", "falling", "falling_then"])
def test_macro_known_figures(slow):
    table_ = macro_table(PLAN, access={slow: 2.1 * NS}, pre_gap={1: 0.6 * NS, 2: 0.45 * NS, 3: 0.7 * NS},
                         wen_gap={1: 0.35 * NS, 2: 0.55 * NS})
    errors, access, gap_pre, gap_wen = macro.analyse(table_, PLAN, VDD)
    assert errors == 0
    assert access == pytest.approx(2.1 * NS, abs=1e-15)
    assert gap_pre == pytest.approx(0.45 * NS, abs=1e-15)
    assert gap_wen == pytest.approx(0.35 * NS, abs=1e-15)


def test_macro_first_read_has_no_access():
    # the first read's Q edges are not accesses: there is no previous word to change from
    table_ = macro_table(PLAN, access={3: 9.0 * NS})
    assert macro.analyse(table_, PLAN, VDD)[1] == pytest.approx(ACCESS, abs=1e-15)


@pytest.mark.parametrize("order", [0, 1])
def test_macro_worst_figures_in_both_orders(order):
    first, second = (1.1 * NS, 2.4 * NS)[::1 - 2 * order]
    small, large = (0.3 * NS, 0.9 * NS)[::1 - 2 * order]
    low, high = (0.25 * NS, 0.6 * NS)[::1 - 2 * order]
    table_ = macro_table(PLAN, access={4: first, 5: second}, pre_gap={1: small, 4: large},
                         wen_gap={1: low, 2: high})
    errors, access, gap_pre, gap_wen = macro.analyse(table_, PLAN, VDD)
    assert errors == 0
    assert access == pytest.approx(2.4 * NS, abs=1e-15)
    assert gap_pre == pytest.approx(0.3 * NS, abs=1e-15)
    assert gap_wen == pytest.approx(0.25 * NS, abs=1e-15)


def test_macro_overlap_gives_negative_gaps():
    table_ = macro_table(PLAN, pre_gap={4: -0.25 * NS}, wen_gap={2: -0.1 * NS})
    _, _, gap_pre, gap_wen = macro.analyse(table_, PLAN, VDD)
    assert gap_pre == pytest.approx(-0.25 * NS, abs=1e-15)
    assert gap_wen == pytest.approx(-0.1 * NS, abs=1e-15)


def test_macro_wrong_bits_are_counted():
    # bits 4 and 11 of the last read keep the previous word's values
    errors, access, _, _ = macro.analyse(macro_table(PLAN, wrong={5: 0x0810}), PLAN, VDD)
    assert errors == 2
    assert access == pytest.approx(ACCESS, abs=1e-15)


@pytest.mark.parametrize("index", [3, 5])
def test_macro_read_without_sae_counts_every_bit(index):
    assert macro.analyse(macro_table(PLAN, no_sae={index}), PLAN, VDD)[0] == 16


@pytest.mark.parametrize("change, words", [
    ({"no_pulse": {4}}, "cycle 4: no wordline pulse"),
    ({"no_pulse": {1}}, "cycle 1: no wordline pulse"),
    ({"wrong_line": {4}}, "cycle 4: no wordline pulse"),
    ({"wrong_line": {2}}, "cycle 2: no wordline pulse"),
    ({"no_pre": {3}}, "cycle 3: no wordline pulse or no precharge"),
    ({"no_wen": {2}}, "cycle 2: WEN never fell"),
])
def test_macro_missing_events_fail(change, words):
    with pytest.raises(sim.SimulationError, match=words):
        macro.analyse(macro_table(PLAN, **change), PLAN, VDD)


def test_macro_missing_clock_fails():
    with pytest.raises(sim.SimulationError):
        macro.analyse(macro_table(PLAN, no_clock=True), PLAN, VDD)


# --- macro main ---------------------------------------------------------------

def test_macro_prints_figures_of_the_full_plan(signoff, monkeypatch, capsys):
    plan = macro.cycles()
    monkeypatch.setattr(column_slice, "trim", lambda header, netlist, folder: TRIMMED)
    signoff(macro=as_log(storage_values(plan)))
    write_table(signoff.folder / "macro_waves.txt",
                *macro_table(plan, access={(20, 7): 3.25 * NS, 38: 2.5 * NS}, pre_gap={24: 0.42 * NS},
                             wen_gap={35: 0.31 * NS}))
    macro.main()
    found = printed(capsys)
    assert found == {"trim_code": 3, "bit_errors": 0, "t_access_ns": 3.25, "wl_to_pre_b_ns": 0.42,
                     "wl_to_wen_ns": 0.31}
    deck = (signoff.folder / "macro.sp").read_text()
    # code 3 sets TRIM0 and TRIM1
    for line in ("vtrim0 trim0_src 0 dc 0.8", "vtrim1 trim1_src 0 dc 0.8", "vtrim2 trim2_src 0 dc 0.0"):
        assert line in deck
    assert deck.rstrip().endswith("echo gulf_done\n.endc\n.end")


@pytest.mark.parametrize("log", FAILED_LOGS)
def test_macro_failed_trim_run_exits_non_zero(signoff, capsys, log):
    signoff(any=case(log))
    exits_non_zero("macro", capsys, "trim_reference")


@pytest.mark.parametrize("log", FAILED_LOGS)
def test_macro_failed_trim_slice_exits_non_zero(signoff, capsys, log):
    signoff(trim_reference=case("trim_reference.log"), any=case(log))
    exits_non_zero("macro", capsys, "trim_slice")


def test_macro_trim_slice_without_waves_exits_non_zero(signoff, capsys):
    signoff(trim_reference=case("trim_reference.log"), any="gulf_done\n")
    exits_non_zero("macro", capsys, "trim_slice.txt: missing")


def test_macro_failed_trim_exits_non_zero(signoff, monkeypatch, capsys):
    monkeypatch.setattr(column_slice, "trim", lambda header, netlist, folder: {**TRIMMED, "code": None,
                                                                                "passing": [1, 3]})
    exits_non_zero("macro", capsys, "trim failed: passing codes [1, 3]")
    assert not (signoff.folder / "macro.sp").exists()


@pytest.mark.parametrize("log", FAILED_LOGS)
def test_macro_failed_run_exits_non_zero(signoff, monkeypatch, capsys, log):
    monkeypatch.setattr(column_slice, "trim", lambda header, netlist, folder: TRIMMED)
    signoff(macro=case(log))
    exits_non_zero("macro", capsys, "macro: macro: ngspice")


def test_macro_run_without_waves_exits_non_zero(signoff, monkeypatch, capsys):
    monkeypatch.setattr(column_slice, "trim", lambda header, netlist, folder: TRIMMED)
    signoff(macro=as_log(storage_values(macro.cycles())))
    exits_non_zero("macro", capsys, "macro_waves.txt: missing")


def test_macro_run_with_a_lost_cell_exits_non_zero(signoff, monkeypatch, capsys):
    monkeypatch.setattr(column_slice, "trim", lambda header, netlist, folder: TRIMMED)
    signoff(macro=as_log(storage_values(macro.cycles(), off={"c37_0_4": 0.0})))
    exits_non_zero("macro", capsys, "before cycle 37: row 0 bit 4")


def test_macro_outside_signoff_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    exits_non_zero("macro", capsys, "not run by signoff")


# === benches/standby.py =========================================================

def retention_values(off=None):
    off = off or {}
    found = {}
    for name in ("after_standby", "end"):
        for row in range(16):
            for bit in range(16):
                key = f"{name}_{row}_{bit}"
                found[key] = off.get(key, ((standby.word(row) >> bit) & 1) * VDD)
    return found


def test_standby_retention_of_the_held_pattern():
    # row 9 holds 0x5555: bit 0 high, bit 15 low
    found = retention_values()
    assert found["end_9_0"] == VDD and found["end_9_15"] == 0.0
    assert standby.retention(found, VDD, standby.edges()) == 0


def test_standby_retention_counts_lost_cells():
    off = {"after_standby_9_0": 0.0, "end_9_1": 0.25 * VDD, "end_3_3": 0.3 * VDD,
           "end_0_0": 0.15 * VDD, "after_standby_9_2": 0.85 * VDD}
    assert standby.retention(retention_values(off), VDD, standby.edges()) == 3


def test_standby_retention_not_measured_fails():
    found = retention_values()
    del found["after_standby_15_15"]
    with pytest.raises(sim.SimulationError, match="after_standby_15_15 was not measured"):
        standby.retention(found, VDD, standby.edges())


def test_standby_retention_of_nan_is_not_held():
    text = "".join(f"{key} = {value}\n" for key, value in retention_values().items())
    found = sim.values(text.replace("end_2_2 = 0.0", "end_2_2 = nan"))
    try:
        lost = standby.retention(found, VDD, standby.edges())
    except sim.SimulationError:
        return
    assert lost >= 1


SETTLED = 0.45


def standby_table(wrong=None, no_sae=(), sae_falls=(), vref=None):
    """The standby bench's saved waves: SAE and Q of every read, VREF from its knots."""
    wrong = wrong or {}
    plan = standby.edges()
    stop = (plan[-1][0] + standby.PERIOD) * NS
    sae, q, level = [], {bit: [] for bit in range(16)}, [0] * 16
    for index, (edge, enable, write, row, data) in enumerate(plan):
        if not enable or write:
            continue
        s = edge * NS
        if index in sae_falls:
            sae += [(s - 1 * NS, 1), (s + 3 * NS, 0)]
        elif index not in no_sae:
            sae += [(s + 3 * NS, 1), (s + 12 * NS, 0)]
        target = data ^ wrong.get(index, 0)
        for bit in range(16):
            if (target >> bit) & 1 != level[bit]:
                level[bit] = (target >> bit) & 1
                q[bit].append((s + 2 * NS, level[bit]))
    vref = vref or [(0.0, SETTLED)]
    waves = {"v(clk)": [(0.0, 0.0)], "v(xdut.sae)": edges(sae), standby.WAKE_NODE: vref, "i(vdd)": [(0.0, -3e-9)]}
    waves.update({f"v(q{bit})": edges(q[bit]) for bit in range(16)})
    return table(waves, stop)


# reads after the clock restarts: index 4 (row 9 at 650 ns), 5 (row 0 at 690 ns), 9 (row 9 at 850 ns),
# 11 (row 9 with its inverse at 930 ns, the cycle after it was written) and 13 (row 9 at 1010 ns)
def test_standby_reads_known_answer():
    wrong, wave = standby.read_errors(standby_table(), standby.edges(), VDD)
    assert wrong == 0
    assert standby.WAKE_NODE in wave


def test_standby_wrong_bits_counted_after_the_restart_only():
    # index 0 (row 9 at 10 ns) is before the standby and is not this bench's figure
    table_ = standby_table(wrong={5: 1 << 5, 11: 0x8001, 0: 0xFFFF})
    assert standby.read_errors(table_, standby.edges(), VDD)[0] == 3


def test_standby_plan_writes_and_reads_a_row_back_to_back():
    plan = standby.edges()
    pairs = [(first, second) for first, second in zip(plan, plan[1:]) if first[1] and second[1] and first[2]
             and not second[2] and first[3] == second[3]]
    assert {pair[0][4] for pair in pairs} == {standby.MIXED_WORD, standby.MIXED_WORD ^ 0xFFFF}
    assert all(first[4] == second[4] for first, second in pairs)


def test_standby_plan_disabled_edges_would_write_a_new_word():
    for time, enable, write, row, data in standby.edges():
        if not enable:
            assert write and data != standby.word(row), time


@pytest.mark.parametrize("change", [{"no_sae": {11}}, {"sae_falls": {4}}], ids=["no_sae", "falling_sae"])
def test_standby_read_without_sae_rise_counts_every_bit(change):
    assert standby.read_errors(standby_table(**change), standby.edges(), VDD)[0] == 16


def vref_wake(first, second, residual=0.0, residual_until=None):
    """VREF off in standby, then settling: from 10 mV above after the first EN rise, from 10 mV below after the
    second; the first settling may leave a residual error until residual_until ns after its rise."""
    rise_one, rise_two = standby.en_rise_times()
    points = [(0.0, 0.0), (rise_one, 0.0), (rise_one + 0.001, SETTLED + 0.010), (rise_one + first, SETTLED + 0.010)]
    if residual_until:
        points += [(rise_one + first + 0.001, SETTLED + residual), (rise_one + residual_until, SETTLED + residual)]
    points += [(points[-1][0] + 0.001, SETTLED), (710.0, SETTLED), (711.0, 0.0), (rise_two, 0.0),
               (rise_two + 0.001, SETTLED - 0.010), (rise_two + second, SETTLED - 0.010),
               (rise_two + second + 0.001, SETTLED), (1100.0, SETTLED)]
    return [(time * NS, volts) for time, volts in points]


@pytest.mark.parametrize("first, second", [(30.0, 55.0), (55.0, 30.0)])
def test_standby_wake_time_worst_of_both_rises(first, second):
    wave = standby.read_errors(standby_table(vref=vref_wake(first, second)), standby.edges(), VDD)[1]
    assert standby.wake_time(wave, VDD) == pytest.approx(55.0 * NS, abs=1e-15)


@pytest.mark.parametrize("residual, wake_ns", [(0.0015, 10.0), (-0.0015, 10.0), (0.0025, 50.0), (-0.0025, 50.0)])
def test_standby_wake_tolerance_is_2_mv(residual, wake_ns):
    vref = vref_wake(10.0, 5.0, residual=residual, residual_until=50.0)
    wave = standby.read_errors(standby_table(vref=vref), standby.edges(), VDD)[1]
    assert standby.wake_time(wave, VDD) == pytest.approx(wake_ns * NS, abs=1e-15)


def test_standby_wake_without_a_read_fails():
    wave = standby.read_errors(standby_table(no_sae={9, 11, 13}), standby.edges(), VDD)[1]
    with pytest.raises(sim.SimulationError, match="no read after the EN rise at 755.0 ns"):
        standby.wake_time(wave, VDD)


def standby_log(off=None, idle=-3.25e-9):
    found = retention_values(off)
    if idle is not None:
        found = {"idle_current": idle, **found}
    return "".join(f"{key} = {value:.6e}\n" for key, value in found.items()) + "gulf_done\n"


def test_standby_prints_figures(signoff, capsys):
    signoff(standby=standby_log(off={"end_9_4": 0.0}))
    write_table(signoff.folder / "standby_waves.txt",
                *standby_table(wrong={4: 1 << 3}, vref=vref_wake(12.5, 20.0)))
    standby.main()
    found = printed(capsys)
    assert found == {"i_standby_na": 3.25, "retention_errors": 2, "t_wake_ns": 20.0}


@pytest.mark.parametrize("log", FAILED_LOGS)
def test_standby_failed_run_exits_non_zero(signoff, capsys, log):
    signoff(standby=case(log))
    exits_non_zero("standby", capsys, "standby: standby: ngspice")


def test_standby_run_without_idle_current_exits_non_zero(signoff, capsys):
    signoff(standby=standby_log(idle=None))
    write_table(signoff.folder / "standby_waves.txt", *standby_table())
    exits_non_zero("standby", capsys, "idle current was not measured")


def test_standby_run_without_waves_exits_non_zero(signoff, capsys):
    signoff(standby=standby_log())
    exits_non_zero("standby", capsys, "standby_waves.txt: missing")


# === benches/window.py ==========================================================

SETTLED_CODES = [0.40, 0.42, 0.44, 0.46, 0.48, 0.50, 0.52, 0.54]
ONE = {"row": 8, "rbl": 0.75, "vref": 0.45, "q": 0.8, "gap": 0.2, "gap_sense": 0.29}
ZERO = {"row": 7, "rbl": 0.10, "vref": 0.44, "q": 0.0, "gap": -0.05, "gap_sense": -0.12}


def margin_steps(margin, right_q, wrong_q):
    """Seven search steps around a margin, right below it, wrong above it, the closest 1 mV either side, then skips."""
    offsets = [margin + 0.03, margin - 0.03, margin + 0.015, margin - 0.0075, margin + 0.001, margin - 0.001,
               margin + 0.0005]
    lines = [f"margin_step{step} = {offset:.6f} {wrong_q if offset > margin else right_q}"
             for step, offset in enumerate(offsets)]
    lines += [f"margin_step{step} = done" for step in range(len(offsets), 2 + column_slice.MARGIN_STEPS)]
    return "\n".join(lines) + "\ngulf_done\n"


def patch_window(monkeypatch, calls, reads=(ONE, ZERO), code=2):
    def branches(table, cycles, vdd, state, extracted=False):
        calls["branches"] = (cycles, state)
        return [dict(read) for read in reads]

    def margin_deck(header, netlist, code_, vdd, read, bit, estimate, source="voffset"):
        calls.setdefault("margins", []).append((code_, read["row"], bit, estimate))
        return f"* margin of a {bit}\n"

    monkeypatch.setattr(column_slice, "trim", lambda header, netlist, folder: {**TRIMMED, "code": code})
    monkeypatch.setattr(column_slice, "reference_levels", lambda header, netlist, vdd, folder, name: SETTLED_CODES)
    monkeypatch.setattr(column_slice, "reference_nodesets", lambda folder, name, code: [])
    monkeypatch.setattr(column_slice, "branch_points", branches)
    monkeypatch.setattr(column_slice, "margin_deck", margin_deck)
    monkeypatch.setattr(sim, "read_table", lambda path: None)


@pytest.mark.parametrize("reads", [(ONE, ZERO), (ZERO, ONE)], ids=["one_first", "zero_first"])
def test_window_figures(signoff, monkeypatch, capsys, reads):
    calls = {}
    patch_window(monkeypatch, calls, reads)
    # the '1' read holds to 179 mV and fails at 180.5 mV, the '0' read likewise at 44 and 45.5 mV
    signoff(window_margin_1=margin_steps(0.180, 0.8, 0.0), window_margin_0=margin_steps(0.045, 0.0, 0.8),
            any="gulf_done\n")
    window.main()
    found = printed(capsys)
    assert found["trim_code"] == 2
    assert found["high_mv"] == pytest.approx(179.75, abs=1e-6)
    assert found["low_mv"] == pytest.approx(44.75, abs=1e-6)
    # mid code 4 sits 40 mV above code 2
    assert found["untrimmed_high_mv"] == pytest.approx(139.75, abs=1e-6)
    assert found["untrimmed_low_mv"] == pytest.approx(84.75, abs=1e-6)
    assert found["rbl_one_v"] == 0.75 and found["rbl_zero_v"] == 0.1 and found["vref_v"] == 0.45
    # the gaps at SAE's 50% point, each taken from its own read and signed for its side
    assert found["gap_high_mv"] == pytest.approx(290, abs=1e-6)
    assert found["gap_low_mv"] == pytest.approx(120, abs=1e-6)
    cycles, state = calls["branches"]
    assert [cycle.row for cycle in cycles] == [8, 7]
    assert "xcol.xsa.tail" in state and "xsaload.tail" in state and "vref" in state
    # each search starts from the gap at SAE's 50% point, its sign taken for the bit read
    assert sorted(calls["margins"]) == [(2, 7, 0, pytest.approx(0.12)), (2, 8, 1, pytest.approx(0.29))]


def test_window_misread_at_zero_offset_exits_non_zero(signoff, monkeypatch, capsys):
    patch_window(monkeypatch, {}, reads=(ONE, {**ZERO, "q": 0.5}))
    signoff(any="gulf_done\n")
    exits_non_zero("window", capsys, "row 7 read 0.500 V at its decision, not its bit 0")
    assert "high_mv" not in capsys.readouterr().out


def test_window_failed_trim_exits_non_zero(signoff, monkeypatch, capsys):
    patch_window(monkeypatch, {}, code=None)
    exits_non_zero("window", capsys, "trim failed")
    assert "high_mv" not in capsys.readouterr().out


@pytest.mark.parametrize("log", FAILED_LOGS)
def test_window_failed_trim_run_exits_non_zero(signoff, capsys, log):
    signoff(any=case(log))
    exits_non_zero("window", capsys, "trim_reference")


@pytest.mark.parametrize("log", FAILED_LOGS)
def test_window_failed_reference_run_exits_non_zero(signoff, monkeypatch, capsys, log):
    monkeypatch.setattr(column_slice, "trim", lambda header, netlist, folder: TRIMMED)
    signoff(any=case(log))
    exits_non_zero("window", capsys, "window_reference")


@pytest.mark.parametrize("log", FAILED_LOGS)
def test_window_failed_slice_run_exits_non_zero(signoff, monkeypatch, capsys, log):
    monkeypatch.setattr(column_slice, "trim", lambda header, netlist, folder: TRIMMED)
    monkeypatch.setattr(column_slice, "reference_levels", lambda header, netlist, vdd, folder, name: SETTLED_CODES)
    monkeypatch.setattr(column_slice, "reference_nodesets", lambda folder, name, code: [])
    signoff(window_slice=case(log))
    exits_non_zero("window", capsys, "window_slice")


def test_window_slice_without_waves_exits_non_zero(signoff, monkeypatch, capsys):
    monkeypatch.setattr(column_slice, "trim", lambda header, netlist, folder: TRIMMED)
    monkeypatch.setattr(column_slice, "reference_levels", lambda header, netlist, vdd, folder, name: SETTLED_CODES)
    monkeypatch.setattr(column_slice, "reference_nodesets", lambda folder, name, code: [])
    signoff(window_slice="gulf_done\n")
    exits_non_zero("window", capsys, "window_slice.txt: missing")


@pytest.mark.parametrize("log", FAILED_LOGS)
def test_window_failed_margin_run_exits_non_zero(signoff, monkeypatch, capsys, log):
    patch_window(monkeypatch, {})
    signoff(window_margin_1=case(log), any="gulf_done\n")
    exits_non_zero("window", capsys, "window_margin_1")


def test_window_margin_without_steps_exits_non_zero(signoff, monkeypatch, capsys):
    patch_window(monkeypatch, {})
    signoff(window_margin_1=margin_steps(0.180, 0.8, 0.0), any="gulf_done\n")
    exits_non_zero("window", capsys, "window_margin_0: step 0 of the margin search was not measured")


def test_standby_wake_ignores_the_kick_of_the_wake_read():
    # VREF settles 20 ns after each EN rise, then the wake read kicks it 10 mV down, starting just before
    # SAE crosses 10% (about 2.96 ns after CLK here)
    rise_one, rise_two = standby.en_rise_times()
    vref = vref_wake(20.0, 20.0)
    reads = [edge for edge, enable, write, *_ in standby.edges() if enable and not write]
    for rise in (rise_one, rise_two):
        kick = next(edge for edge in reads if edge > rise) + 2.9
        vref += [(kick * NS, SETTLED), ((kick + 0.2) * NS, SETTLED - 0.010), ((kick + 2.0) * NS, SETTLED)]
    vref.sort()
    wave = standby.read_errors(standby_table(vref=vref), standby.edges(), VDD)[1]
    assert standby.wake_time(wave, VDD) == pytest.approx(20.0 * NS, abs=1e-15)
