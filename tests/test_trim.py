import pytest

from waveforms import table  # noqa: E402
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

def zero_margin_log(margin):
    """A search of the '0' read that reads right up to the margin and wrong above it."""
    steps = [(margin + 0.03, VDD), (margin - 0.03, 0.0), (margin + 0.001, VDD), (margin - 0.001, 0.0)]
    lines = [f"margin_step{step} = {offset:.6f} {q:.6e}" for step, (offset, q) in enumerate(steps)]
    lines += [f"margin_step{step} = done" for step in range(len(steps), 2 + column_slice.MARGIN_STEPS)]
    return "\n".join(lines) + "\ngulf_done\n"


def fake_trim(tmp_path, monkeypatch, reads_table, margin=0.39, log=None):
    """trim on a faked slice table and margin log; the branch points are the real ones."""
    runs, margins, shifts = [], [], []
    monkeypatch.setattr(column_slice, "reference_levels", lambda header, netlist, vdd, folder, name: SETTLED)
    monkeypatch.setattr(column_slice, "branch_nets", lambda netlist, shift=False: shifts.append(shift) or STATE)
    monkeypatch.setattr(column_slice, "margin_deck",
                        lambda header, netlist, code, vdd, read, bit, estimate, source="voffset":
                        margins.append((code, read["row"], bit, estimate, source)) or "* margin deck\n")

    def run(text, folder, name):
        runs.append((name, text))
        return (log or zero_margin_log(margin)) if name == "trim_margin_0" else "gulf_done\n"

    monkeypatch.setattr(sim, "run", run)
    monkeypatch.setattr(sim, "read_table", lambda path: reads_table)
    trimmed = column_slice.trim(HEADER, str(column_slice.ROOT / "cells" / "gulf_sa.spice"), tmp_path)
    assert shifts == [True]
    return trimmed, runs, margins


def test_trim_known_edges_and_code(tmp_path, monkeypatch):
    # '1' edge: 0.66 + 0.10 = 0.76 V; '0' edge: the top code less its 0.39 V margin, 0.27 V: codes 1 to 7 pass
    trimmed, runs, margins = fake_trim(tmp_path, monkeypatch, trim_table())
    assert trimmed["one_edge"] == pytest.approx(0.76, abs=1e-9)
    assert trimmed["zero_edge"] == pytest.approx(0.27, abs=1e-9)
    assert trimmed["v_one"] == pytest.approx(0.78, abs=1e-9)
    assert trimmed["v_zero"] == pytest.approx(0.50, abs=1e-9)
    assert trimmed["vref_codes"] == SETTLED
    assert trimmed["passing"] == [1, 2, 3, 4, 5, 6, 7]
    assert trimmed["code"] == 4
    # the '0' read searched from 320 mV, on the shift of every reference
    assert margins == [(column_slice.TRIM_CODE, 0, 0, pytest.approx(0.32, abs=1e-9), "vshift")]
    assert [name for name, _ in runs] == ["trim_slice", "trim_margin_0"]


def test_trim_deck_shifts_every_reference(tmp_path, monkeypatch):
    _, runs, _ = fake_trim(tmp_path, monkeypatch, trim_table())
    deck = runs[0][1]
    assert ".temp 27" in deck and ".param vdd=0.8" in deck
    assert "vtrim0 trim0_src 0 dc 0.8" in deck and "vtrim2 trim2_src 0 dc 0.8" in deck
    assert "vshift VREF VTAP dc 0" in deck and "xref REF_EN TRIM0 TRIM1 TRIM2 VTAP VDD 0 gulf_ref" in deck
    assert ".ic v(VTAP)=0.66000" in deck
    assert "voffset" not in deck and "VSENSE" not in deck
    assert "v(xcol.xsa.ini)" in deck and "v(xcol.xsa.dp)" in deck and "v(rrep)" in deck


def test_trim_with_half_the_zero_margin_takes_a_higher_code(tmp_path, monkeypatch):
    # edge at 0.66 - 0.195 = 0.465 V: codes 4 to 7 pass
    trimmed, _, _ = fake_trim(tmp_path, monkeypatch, trim_table(), margin=0.195)
    assert trimmed["zero_edge"] == pytest.approx(0.465, abs=1e-9)
    assert trimmed["passing"] == [4, 5, 6, 7]
    assert trimmed["code"] == 5


def test_trim_with_the_one_level_under_the_top_code_drops_it(tmp_path, monkeypatch):
    # '1' RBL 130 mV lower: 0.65 V at SAE's 50% point, gap_sense -30 mV, edge 0.63 V: codes 1 to 6 pass
    trimmed, _, _ = fake_trim(tmp_path, monkeypatch, trim_table(one_lower=0.13))
    assert trimmed["one_edge"] == pytest.approx(0.63, abs=1e-9)
    assert trimmed["v_one"] == pytest.approx(0.65, abs=1e-9)
    assert trimmed["passing"] == [1, 2, 3, 4, 5, 6]
    assert trimmed["code"] == 3


def test_trim_with_no_code_between_the_edges_gives_no_code(tmp_path, monkeypatch):
    # edge at 0.659 V: only the top code passes
    trimmed, _, _ = fake_trim(tmp_path, monkeypatch, trim_table(), margin=0.001)
    assert trimmed["passing"] == [7]
    assert trimmed["code"] is None


@pytest.mark.parametrize("change", [{"one_q": 0.5 * VDD}, {"one_q": 0.0}, {"zero_q": 0.5 * VDD}, {"zero_q": VDD}])
def test_trim_with_a_read_wrong_at_the_top_code_gives_no_code(tmp_path, monkeypatch, change):
    trimmed, runs, margins = fake_trim(tmp_path, monkeypatch, trim_table(**change))
    assert trimmed["code"] is None and trimmed["passing"] == [] and trimmed["zero_edge"] is None
    assert trimmed["one_edge"] == pytest.approx(0.76, abs=1e-9)
    assert margins == [] and [name for name, _ in runs] == ["trim_slice"]


def test_trim_with_a_garbled_margin_search_fails(tmp_path, monkeypatch):
    log = zero_margin_log(0.39).replace("margin_step2 = ", "margin_step2 = x")
    with pytest.raises(sim.SimulationError, match="trim_margin_0: unreadable step"):
        fake_trim(tmp_path, monkeypatch, trim_table(), log=log)


@pytest.mark.parametrize("name", ["v(xcol.xsa.ini)", "v(xcol.xsa.on)", "v(rrep)"])
def test_trim_without_a_vector_saved_fails(tmp_path, monkeypatch, name):
    with pytest.raises(sim.SimulationError, match="vectors not saved"):
        fake_trim(tmp_path, monkeypatch, trim_table(omit=(name,)))
