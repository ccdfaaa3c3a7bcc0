import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import cpu_by_bench  # noqa: E402
from cpu_by_bench import ProcError, Stat, Tracker, label_of, parse_stat, table  # noqa: E402

TICK = cpu_by_bench.TICK
RUN = "/work/base/build/signoff/gadres"


def stat_line(pid, ppid, utime, stime, cutime, cstime, start=5000, name="ngspice"):
    fields = ["S", ppid, pid, pid, 0, -1, 4194304, 0, 0, 0, 0, utime, stime, cutime, cstime, 20, 0, 1, 0, start, 1000, 10]
    return f"{pid} ({name}) " + " ".join(str(field) for field in fields) + "\n"


def seconds(value):
    return value / TICK


# stat lines

def test_stat_known_answer():
    stat = parse_stat(stat_line(4242, 17, 300, 100, 40, 20, start=777, name="python3 (run) x"))
    assert (stat.pid, stat.ppid, stat.start) == (4242, 17, 777)
    assert stat.own == pytest.approx(seconds(400))
    assert stat.children == pytest.approx(seconds(60))


def test_stat_real_line():
    stat = parse_stat((ROOT / "tests/cases/proc_stat_cat.txt").read_text())
    assert (stat.pid, stat.ppid, stat.start) == (9026, 9023, 44694)
    assert stat.own == pytest.approx(seconds(7))
    assert stat.children == pytest.approx(seconds(3))


@pytest.mark.parametrize("line", [
    "",
    "4242 ngspice S 17 4242",
    stat_line(4242, 17, 300, 100, 40, 20).replace(" 300 ", " 3e2 "),
    stat_line(4242, 17, 300, 100, 40, 20).rsplit(" ", 6)[0],
])
def test_garbled_stat_fails(line):
    with pytest.raises(ProcError):
        parse_stat(line)


def test_garbled_proc_entry_fails(tmp_path):
    (tmp_path / "12").mkdir()
    (tmp_path / "12" / "stat").write_text(stat_line(12, 1, 5, 5, 0, 0))
    (tmp_path / "13").mkdir()
    (tmp_path / "13" / "stat").write_text((ROOT / "tests/cases/proc_stat_garbled.txt").read_text())
    with pytest.raises(ProcError):
        cpu_by_bench.snapshot(str(tmp_path))


def test_missing_entries_are_left_out(tmp_path):
    (tmp_path / "12").mkdir()
    (tmp_path / "12" / "stat").write_text(stat_line(12, 1, 5, 5, 0, 0))
    (tmp_path / "13").mkdir()
    (tmp_path / "self").mkdir()
    assert list(cpu_by_bench.snapshot(str(tmp_path))) == [12]


# labels

def test_row_by_working_directory():
    folder = f"{RUN}/spec/threshold/tt_sample_7"
    assert label_of(folder) == ("threshold", folder)
    assert label_of(f"{RUN}/spec/loop/ss_hot") == ("loop", f"{RUN}/spec/loop/ss_hot")


def test_command_bench_by_run_folder():
    assert label_of("/work/base", f"{RUN}/spec/model/tt", ["bash", "-c", "python3 benches/model/run.py"]) == \
        ("model", f"{RUN}/spec/model/tt")


def test_fault_comes_before_its_rows():
    argv = ["signoff", "run", "signoff/gadres.toml", "--only", "=spec", "--out", f"{RUN}/faults/swapped_high_taps/run", "-j", "2"]
    assert label_of("/var/tmp/signoff-ab12/base", "", argv) == ("fault swapped_high_taps", "/faults/swapped_high_taps")
    assert label_of(f"{RUN}/faults/swapped_high_taps/run/spec/comparator/tt_sample_1")[0] == "fault swapped_high_taps"
    assert label_of("/var/tmp/signoff-ab12/base", "", ["make", "layout"]) == ("fault copies", "")


def test_unmarked_process():
    assert label_of("/work/base", "", ["signoff", "run", "signoff/gadres.toml"]) is None
    assert label_of("/work/base/tests/faults") is None


# attribution

def marks(table):
    return lambda pid: table.get(pid)


def row(bench, corner):
    return bench, f"{RUN}/spec/{bench}/{corner}"


def test_reaped_children_go_to_their_benches():
    tracker = Tracker(100)
    labels = marks({200: row("threshold", "tt"), 300: row("loop", "ss_hot")})
    unrelated = Stat(900, 1, 10, seconds(5000), 0)
    tracker.update({100: Stat(100, 50, 1000, seconds(10), 0), 200: Stat(200, 100, 1001, seconds(200), 0),
                    300: Stat(300, 100, 1002, seconds(100), 0), 900: unrelated}, labels)
    # threshold ended with 50 ticks unseen, loop ran on
    tracker.update({100: Stat(100, 50, 1000, seconds(12), seconds(250)), 300: Stat(300, 100, 1002, seconds(300), 0),
                    900: unrelated}, labels)
    # loop ended with 20 ticks unseen
    tracker.update({100: Stat(100, 50, 1000, seconds(14), seconds(570)), 900: unrelated}, labels)
    # a child too short to be seen took 30 ticks
    tracker.update({100: Stat(100, 50, 1000, seconds(15), seconds(600)), 900: unrelated}, labels)
    totals, folders = tracker.totals()
    assert totals["threshold"] == pytest.approx(seconds(250))
    assert totals["loop"] == pytest.approx(seconds(320))
    assert totals["rest"] == pytest.approx(seconds(45))
    assert folders == {"threshold": {f"{RUN}/spec/threshold/tt"}, "loop": {f"{RUN}/spec/loop/ss_hot"}}


def test_zombie_keeps_its_bench():
    # A zombie has no working directory left to read.
    tracker = Tracker(100)
    tracker.update({100: Stat(100, 50, 1000, 0, 0), 200: Stat(200, 100, 1001, seconds(300), 0)},
                   marks({200: row("threshold", "tt_sample_4")}))
    tracker.update({100: Stat(100, 50, 1000, 0, 0), 200: Stat(200, 100, 1001, seconds(310), 0)}, marks({}))
    tracker.update({100: Stat(100, 50, 1000, 0, seconds(310))}, marks({}))
    totals, folders = tracker.totals()
    assert totals == pytest.approx({"rest": 0, "threshold": seconds(310)})
    assert folders == {"threshold": {f"{RUN}/spec/threshold/tt_sample_4"}}


def test_wrapper_and_its_child_end_together():
    tracker = Tracker(100)
    labels = marks({200: row("model", "tt"), 300: None})
    tracker.update({100: Stat(100, 50, 1000, 0, 0), 200: Stat(200, 100, 1001, seconds(10), 0),
                    300: Stat(300, 200, 1002, seconds(400), 0)}, labels)
    # bash reaped the simulator and then ended, 5 and 30 ticks after the last sample
    tracker.update({100: Stat(100, 50, 1000, 0, seconds(445))}, labels)
    totals, _ = tracker.totals()
    assert totals == pytest.approx({"rest": 0, "model": seconds(445)})


def test_tail_is_shared_by_weight():
    tracker = Tracker(100)
    labels = marks({200: row("residue", "tt"), 300: row("noise", "tt")})
    tracker.update({100: Stat(100, 50, 1000, 0, 0), 200: Stat(200, 100, 1001, seconds(300), 0),
                    300: Stat(300, 100, 1002, seconds(100), 0)}, labels)
    tracker.update({100: Stat(100, 50, 1000, 0, seconds(440))}, labels)
    totals, _ = tracker.totals()
    assert totals["residue"] == pytest.approx(seconds(330))
    assert totals["noise"] == pytest.approx(seconds(110))


def test_reused_pid_is_a_new_process():
    tracker = Tracker(100)
    tracker.update({100: Stat(100, 50, 1000, 0, 0), 200: Stat(200, 100, 1001, seconds(80), 0)},
                   marks({200: row("comparator", "tt_sample_1")}))
    tracker.update({100: Stat(100, 50, 1000, 0, seconds(80)), 200: Stat(200, 100, 1005, seconds(30), 0)},
                   marks({200: row("comparator", "tt_sample_2")}))
    totals, folders = tracker.totals()
    assert totals["comparator"] == pytest.approx(seconds(110))
    assert len(folders["comparator"]) == 2


def test_children_of_a_fault_stay_with_it():
    tracker = Tracker(100)
    nested = ("fault half_tail_bias_residue", "/faults/half_tail_bias_residue")
    labels = marks({200: nested, 300: row("residue", "tt"), 400: None})
    tracker.update({100: Stat(100, 50, 1000, 0, 0), 200: Stat(200, 100, 1001, seconds(10), 0),
                    300: Stat(300, 200, 1002, seconds(500), 0), 400: Stat(400, 300, 1003, seconds(7), 0)}, labels)
    totals, _ = tracker.totals()
    assert totals == pytest.approx({"rest": 0, "fault half_tail_bias_residue": seconds(517)})


# table

@pytest.mark.parametrize("first, second", [(900.0, 300.0), (300.0, 900.0)])
def test_table_orders_by_cpu_time(first, second):
    seconds_by = {"loop": first, "threshold": second, "fault swapped_high_taps": 50.0, "rest": 5.0}
    folders = {"loop": {"a", "b"}, "threshold": {"c"}, "fault swapped_high_taps": {"/faults/swapped_high_taps"}}
    text = table(seconds_by, folders, 1300.0, 400.0, 0.25, "signoff run signoff/gadres.toml -j 4")
    lines = [line for line in text.splitlines() if line.startswith("| ") and "---" not in line][1:]
    names = [line.split("|")[1].strip() for line in lines]
    larger = "loop" if first > second else "threshold"
    smaller = "threshold" if larger == "loop" else "loop"
    assert names == [larger, smaller, "fault swapped_high_taps", "rest", "total"]
    assert "| loop | " + f"{first:.0f} | {100 * first / 1300:.1f}% | 2 |" in text
    assert "| rest | 50 | 3.8% | |" in text
    assert "| total | 1300 | 100% | 4 |" in text
    assert "sampled every 0.25 s" in text


def test_measured_command(tmp_path):
    folder = tmp_path / "spec" / "busy" / "tt"
    folder.mkdir(parents=True)
    script = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.6:\n    pass\n"
    tracker, total, wall, code = cpu_by_bench.measure(["bash", "-c", f"cd {folder} && python3 -c '{script}'; exit 3"], 0.1)
    totals, folders = tracker.totals()
    assert code == 3
    assert 0.6 <= total < 1.5
    assert totals["busy"] == pytest.approx(total, abs=0.25)
    assert folders["busy"] == {str(folder)}


def test_no_command_fails():
    with pytest.raises(SystemExit):
        cpu_by_bench.main(["--"])
