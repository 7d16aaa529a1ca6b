"""The progress follower: new whole lines of each run's log, old logs skipped."""
from gulf import follow


def test_follow_prints_only_what_a_log_gains(tmp_path):
    log = tmp_path / "macro" / "tt_vdd_0.8" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("macro: old line\n")
    seen = {}
    assert follow.poll(tmp_path, seen) == ["[macro/tt_vdd_0.8] macro: old line"]
    with log.open("a") as out:
        out.write("macro: cycle 1 of 41 done\nmacro: cycle 2 of")
    assert follow.poll(tmp_path, seen) == ["[macro/tt_vdd_0.8] macro: cycle 1 of 41 done"]
    with log.open("a") as out:
        out.write(" 41 done\n")
    assert follow.poll(tmp_path, seen) == ["[macro/tt_vdd_0.8] macro: cycle 2 of 41 done"]
    assert follow.poll(tmp_path, seen) == []


def test_follow_reads_a_log_written_again_from_its_start(tmp_path):
    log = tmp_path / "window" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("window: first run, a long line\n")
    seen = {}
    follow.poll(tmp_path, seen)
    log.unlink()
    log.write_text("window: new\n")
    assert follow.poll(tmp_path, seen) == ["[window/tt] window: new"]


def test_follow_of_a_missing_folder_prints_nothing(tmp_path):
    assert follow.poll(tmp_path / "none", {}) == []
