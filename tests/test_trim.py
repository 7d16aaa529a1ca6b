from pathlib import Path

import pytest

from waveforms import slice_cells, table  # noqa: E402
from gulf import column_slice, sim, stimulus

NS = 1e-9
VDD = 0.8
HEADER = "* tt vdd=0.8\n.temp 85\n.param vdd=1.0\n"
SETTLED = [0.24, 0.30, 0.36, 0.42, 0.48, 0.54, 0.60, 0.66]
STATE = ["xcol.xsa.dp"]

# Both reads, 15 then 0, as trim runs them. SAE rises 2.9 to 3.1 ns into the cycle (50% at 3.0 ns) and falls
# from 8.0 to 8.2 ns (a tenth of VDD at 8.18 ns, judged at 8.28 ns). INI is kicked from the top code's 0.66 V
# at 2.9 ns to 0.70 V at 3.1 ns: 0.68 V at 3.0 ns. The losing output falls from VDD at 3.2 ns to 0 at 3.6 ns,
# a tenth down at 3.24 ns, where INI is 0.70 V.
# '1' read: RBL from 0.80 V at 2.8 ns to 0.74 V at 3.4 ns: 0.78 V at 3.0 ns, 0.756 V at 3.24 ns.
# '0' read: RBL from 0.60 V at 2.8 ns to 0.30 V at 3.4 ns: 0.50 V at 3.0 ns, 0.38 V at 3.24 ns.
# So gap_sense is +100 and -180 mV, gap +56 and -320 mV.


def trim_table(one_q=VDD, zero_q=0.0, one_lower=0.0, omit=()):
    """The trim slice's saved waves; one_lower takes the '1' read's RBL down by that much."""
    cycles = column_slice.read_cycles([15, 0])
    stop = (stimulus.rise_ns(len(cycles) - 1) + column_slice.SETTLE_NS) * NS
    knots = {"v(sae)": [(0.0, 0.0)], "v(q)": [(0.0, 0.0)], "v(xcol.rbl)": [(0.0, VDD)], "v(vref)": [(0.0, 0.66)],
             "v(xcol.xsa.ini)": [(0.0, 0.66)], "v(xcol.xsa.op)": [(0.0, VDD)], "v(xcol.xsa.on)": [(0.0, VDD)]}
    for net in column_slice.CONTROL_NETS:
        knots[f"v({net.lower()})"] = [(0.0, 0.0)]
    knots["v(xcol.xsa.dp)"] = [(0.0, VDD)]
    for index, cycle in enumerate(cycles):
        s = stimulus.rise_ns(index) * NS
        one = cycle.row == 15
        knots["v(sae)"] += [(s + 2.9 * NS, 0.0), (s + 3.1 * NS, VDD), (s + 8.0 * NS, VDD), (s + 8.2 * NS, 0.0)]
        for name, kicked in (("v(xcol.xsa.ini)", 0.70), ("v(vref)", 0.72)):
            knots[name] += [(s + 2.9 * NS, 0.66), (s + 3.1 * NS, kicked), (s + 8.0 * NS, kicked), (s + 9.0 * NS, 0.66)]
        first, last = (0.80 - one_lower, 0.74 - one_lower) if one else (0.60, 0.30)
        knots["v(xcol.rbl)"] += [(s + 1.0 * NS, VDD), (s + 2.8 * NS, first), (s + 3.4 * NS, last),
                                 (s + 9.0 * NS, last), (s + 10.0 * NS, VDD)]
        loser = "op" if one else "on"
        knots[f"v(xcol.xsa.{loser})"] += [(s + 3.2 * NS, VDD), (s + 3.6 * NS, 0.0), (s + 8.0 * NS, 0.0),
                                          (s + 8.2 * NS, VDD)]
        knots["v(q)"] += [(s + 3.4 * NS, knots["v(q)"][-1][1]), (s + 3.6 * NS, one_q if one else zero_q)]
    names, data = table(knots, stop)
    keep = [index for index, name in enumerate(names) if name not in omit]
    return [names[index] for index in keep], data[:, keep]


# --- trim --------------------------------------------------------------------------------

def code_log(lowest, garble=None):
    """The code search's log when every code from lowest up reads the '0' right: it halves from code 3."""
    lines, low, high = [], -1, column_slice.TRIM_CODE
    while high - low > 1:
        middle = (low + high) // 2
        right = middle >= lowest
        lines.append(f"code_step = {middle} {0.0 if right else VDD:.6e}")
        low, high = (low, middle) if right else (middle, high)
    if garble is not None:
        lines[garble] = lines[garble].replace("code_step = ", "code_step = x")
    return "\n".join(lines) + "\ngulf_done\n"


def fake_trim(tmp_path, monkeypatch, reads_table, lowest=1, log=None):
    """trim on a faked slice table and code search log; the branch points are the real ones."""
    runs, branches, shifts = [], [], []
    monkeypatch.setattr(column_slice, "reference_levels", lambda header, netlist, vdd, folder, name: SETTLED)
    monkeypatch.setattr(column_slice, "branch_nets", lambda netlist, shift=False: shifts.append(shift) or STATE)
    monkeypatch.setattr(column_slice, "branch_deck",
                        lambda header, netlist, code, vdd, read, source:
                        branches.append((code, read["row"], source)) or "* branch deck\n")

    def run(text, folder, name):
        runs.append((name, text))
        return (log or code_log(lowest)) if name == "trim_codes_0" else "gulf_done\n"

    monkeypatch.setattr(sim, "run", run)
    monkeypatch.setattr(column_slice, "reference_nodesets", lambda folder, name, code: [])
    monkeypatch.setattr(sim, "read_table", lambda path: reads_table)
    trimmed = column_slice.trim(HEADER, slice_cells(), tmp_path)
    assert shifts == [True]
    return trimmed, runs, branches


def test_trim_known_edges_and_code(tmp_path, monkeypatch):
    # '1' edge: 0.66 + 0.10 = 0.76 V, above every code; codes 1 up read the '0' right: codes 1 to 7 pass
    trimmed, runs, branches = fake_trim(tmp_path, monkeypatch, trim_table())
    assert trimmed["one_edge"] == pytest.approx(0.76, abs=1e-9)
    assert trimmed["zero_code"] == 1
    assert trimmed["v_one"] == pytest.approx(0.78, abs=1e-9)
    assert trimmed["v_zero"] == pytest.approx(0.50, abs=1e-9)
    assert trimmed["vref_codes"] == SETTLED
    assert trimmed["passing"] == [1, 2, 3, 4, 5, 6, 7]
    assert trimmed["code"] == 4
    # the '0' read decided again on the shift of every reference, codes 3, 1 and 0
    assert branches == [(column_slice.TRIM_CODE, 0, "vshift")]
    assert [name for name, _ in runs] == ["trim_slice", "trim_codes_0"]
    search = runs[1][1]
    assert [line for line in search.split("\n") if line.startswith("alter")][:3] == \
        ["alter vshift dc = -0.240000", "alter vshift dc = -0.360000", "alter vshift dc = -0.420000"]


def test_trim_deck_shifts_every_reference(tmp_path, monkeypatch):
    _, runs, _ = fake_trim(tmp_path, monkeypatch, trim_table())
    deck = runs[0][1]
    assert ".temp 27" in deck and ".param vdd=0.8" in deck
    assert "vtrim0 trim0_src 0 dc 0.8" in deck and "vtrim2 trim2_src 0 dc 0.8" in deck
    assert "vshift VREF VTAP dc 0" in deck and "xref REF_EN TRIM0 TRIM1 TRIM2 VTAP VDD 0 gulf_ref" in deck
    assert ".ic v(VTAP)=0.66000" in deck
    assert "voffset" not in deck and "VSENSE" not in deck
    assert "v(xcol.xsa.ini)" in deck and "v(xcol.xsa.dp)" in deck and "v(rrep)" in deck


def test_trim_with_the_lower_codes_wrong_takes_a_higher_code(tmp_path, monkeypatch):
    # codes 0 to 3 read the '0' wrong: codes 4 to 7 pass
    trimmed, _, _ = fake_trim(tmp_path, monkeypatch, trim_table(), lowest=4)
    assert trimmed["zero_code"] == 4
    assert trimmed["passing"] == [4, 5, 6, 7]
    assert trimmed["code"] == 5


def test_trim_with_every_code_right_takes_the_lower_middle(tmp_path, monkeypatch):
    trimmed, _, _ = fake_trim(tmp_path, monkeypatch, trim_table(), lowest=0)
    assert trimmed["passing"] == list(range(8))
    assert trimmed["code"] == 3


def test_trim_with_the_one_level_under_the_top_code_drops_it(tmp_path, monkeypatch):
    # '1' RBL 130 mV lower: 0.65 V at SAE's 50% point, gap_sense -30 mV, edge 0.63 V: codes 1 to 6 pass
    trimmed, _, _ = fake_trim(tmp_path, monkeypatch, trim_table(one_lower=0.13))
    assert trimmed["one_edge"] == pytest.approx(0.63, abs=1e-9)
    assert trimmed["v_one"] == pytest.approx(0.65, abs=1e-9)
    assert trimmed["passing"] == [1, 2, 3, 4, 5, 6]
    assert trimmed["code"] == 3


def test_trim_with_only_the_top_code_right_gives_no_code(tmp_path, monkeypatch):
    trimmed, _, _ = fake_trim(tmp_path, monkeypatch, trim_table(), lowest=7)
    assert trimmed["passing"] == [7]
    assert trimmed["code"] is None


@pytest.mark.parametrize("change", [{"one_q": 0.5 * VDD}, {"one_q": 0.0}, {"zero_q": 0.5 * VDD}, {"zero_q": VDD}])
def test_trim_with_a_read_wrong_at_the_top_code_gives_no_code(tmp_path, monkeypatch, change):
    trimmed, runs, branches = fake_trim(tmp_path, monkeypatch, trim_table(**change))
    assert trimmed["code"] is None and trimmed["passing"] == [] and trimmed["zero_code"] is None
    assert trimmed["one_edge"] == pytest.approx(0.76, abs=1e-9)
    assert branches == [] and [name for name, _ in runs] == ["trim_slice"]


def test_trim_with_a_garbled_code_search_fails(tmp_path, monkeypatch):
    with pytest.raises(sim.SimulationError, match="trim_codes_0: unreadable step"):
        fake_trim(tmp_path, monkeypatch, trim_table(), log=code_log(1, garble=1))


@pytest.mark.parametrize("name", ["v(xcol.xsa.ini)", "v(xcol.xsa.on)", "v(rrep)"])
def test_trim_without_a_vector_saved_fails(tmp_path, monkeypatch, name):
    with pytest.raises(sim.SimulationError, match="vectors not saved"):
        fake_trim(tmp_path, monkeypatch, trim_table(omit=(name,)))


# --- code search ---------------------------------------------------------------------------

def test_code_search_is_a_tree_three_deep():
    shifts = [0.01 * code for code in range(8)]
    block = column_slice.code_search(6e-9, VDD, shifts, 7)
    assert block[0] == ".control" and block[-3:] == ["echo gulf_done", ".endc", ".end"]
    # seven judged codes (3; 1, 5; 0, 2, 4, 6), each shifted to its own level, judged at 6 ns
    alters = [line for line in block if line.startswith("alter")]
    assert alters == [f"alter vshift dc = {0.01 * code:.6f}" for code in (3, 1, 0, 2, 5, 4, 6)]
    assert block.count("meas tran q_end find v(q) at=6.0000n") == 7


@pytest.mark.parametrize("lines, lowest", [(["code_step = 3 0.0", "code_step = 1 0.8", "code_step = 2 0.0"], 2),
                                           (["code_step = 3 0.8", "code_step = 5 0.8", "code_step = 6 0.0"], 6),
                                           (["code_step = 3 0.0", "code_step = 1 0.0", "code_step = 0 0.0"], 0)])
def test_lowest_right_code_known_answers(lines, lowest):
    assert column_slice.lowest_right_code("\n".join(lines), VDD, 7, "codes") == lowest


@pytest.mark.parametrize("lines", [["code_step = 2 0.8", "code_step = 1 0.0"], ["code_step = 1 0.0", "code_step = 2 0.8"]])
def test_a_wrong_code_above_a_right_one_fails(lines):
    with pytest.raises(sim.SimulationError, match="code 2 reads wrong but code 1 reads right"):
        column_slice.lowest_right_code("\n".join(lines), VDD, 7, "codes")


@pytest.mark.parametrize("text, match", [("code_step = 3 0.0\n", "without judging code 2"),
                                         ("code_step = 3 nan\n", "unreadable"),
                                         ("code_step = 9 0.0\n", "unreadable"),
                                         ("code_step = 3\n", "unreadable")])
def test_a_short_or_garbled_code_search_fails(text, match):
    with pytest.raises(sim.SimulationError, match=match):
        column_slice.lowest_right_code(text, VDD, 7, "codes")


# --- one trim a die --------------------------------------------------------------------------

DIE = ".lib models.lib mos_tt_mismatch\n.option seed={seed} method=gear\n.temp {temp}\n.param vdd={vdd}\n"


def die_runs(tmp_path, monkeypatch, trims, fail=()):
    """die_trim in run folders of one bench, trim faked: each trim returns its call number as the code."""
    calls = []

    def trim(header, netlist, folder):
        calls.append(Path(folder).name)
        if len(calls) in fail:
            raise sim.SimulationError("trim_slice: ngspice failed")
        return {"code": len(calls), "passing": [0, 1, 2], "v_zero": 0.123456789012345, "vref_codes": SETTLED}

    monkeypatch.setattr(column_slice, "trim", trim)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gulf_sa a b\n.ends\n")
    found = []
    for name, seed, temp, vdd in trims:
        folder = tmp_path / "window" / name
        folder.mkdir(parents=True)
        try:
            found.append(column_slice.die_trim(f"* {name}\n" + DIE.format(seed=seed, temp=temp, vdd=vdd),
                                               netlist, folder))
        except sim.SimulationError as error:
            found.append(str(error))
    return found, calls


def test_die_trim_once_for_one_die_at_every_condition(tmp_path, monkeypatch, capsys):
    found, calls = die_runs(tmp_path, monkeypatch, [("hot_0.8_1", 1, 85, 0.8), ("hot_1.0_1", 1, 85, 1.0),
                                                    ("cold_0.8_1", 1, 0, 0.8)])
    assert calls == ["hot_0.8_1"]
    assert [trimmed["code"] for trimmed in found] == [1, 1, 1]
    # the stored result reads back exactly
    assert found[2]["v_zero"] == 0.123456789012345 and found[2]["vref_codes"] == SETTLED
    out = capsys.readouterr().out
    assert "trimmed in this run" in out and out.count("trimmed in run hot_0.8_1") == 2


def test_die_trim_again_for_another_seed_corner_or_netlist(tmp_path, monkeypatch):
    found, calls = die_runs(tmp_path, monkeypatch, [("a", 1, 85, 0.8), ("b", 2, 85, 0.8), ("c", 1, 0, 1.0)])
    assert calls == ["a", "b"] and [trimmed["code"] for trimmed in found] == [1, 2, 1]
    header = DIE.format(seed=1, temp=27, vdd=0.8)
    netlist = tmp_path / "cells.spice"
    key = column_slice.die_key(header, netlist)
    assert column_slice.die_key(header.replace("mos_tt", "mos_ss"), netlist) != key
    other = tmp_path / "other.spice"
    other.write_text(netlist.read_text().replace("gulf_sa a b", "gulf_sa a c"))
    assert column_slice.die_key(header, other) != key


def test_die_trim_failed_trim_leaves_nothing(tmp_path, monkeypatch):
    found, calls = die_runs(tmp_path, monkeypatch, [("a", 1, 85, 0.8), ("b", 1, 85, 1.0)], fail=(1,))
    assert found[0] == "trim_slice: ngspice failed"
    assert calls == ["a", "b"] and found[1]["code"] == 2


def test_die_trim_garbled_store_fails(tmp_path, monkeypatch):
    die_runs(tmp_path, monkeypatch, [("a", 1, 85, 0.8)])
    stored = next((tmp_path / "window" / column_slice.TRIMS).glob("*.json"))
    stored.write_text('{"folder": "a", "tri')
    folder = tmp_path / "window" / "b"
    folder.mkdir()
    with pytest.raises(sim.SimulationError, match="unreadable trim"):
        column_slice.die_trim("* b\n" + DIE.format(seed=1, temp=0, vdd=1.0), tmp_path / "cells.spice", folder)
