import os

import pytest

from meas.edges import MeasError
from meas.run_times import collect, main, markdown, run_cpu, run_minutes


def make_run(folder, start, end, extra=()):
    os.makedirs(folder, exist_ok=True)
    command = os.path.join(folder, "run.log.cmd")
    log = os.path.join(folder, "run.log")
    for path, stamp in ((command, start), (log, end)):
        with open(path, "w") as handle:
            handle.write("x\n")
        os.utime(path, (stamp, stamp))
    for name, stamp in extra:
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write("x\n")
        os.utime(path, (stamp, stamp))


def test_minutes_of_one_run(tmp_path):
    make_run(tmp_path / "a", 1000.0, 1000.0 + 360.0)
    assert run_minutes(tmp_path / "a") == pytest.approx(6.0)


def test_last_file_ends_the_run(tmp_path):
    make_run(tmp_path / "a", 1000.0, 1060.0, extra=[("post.log", 1180.0)])
    assert run_minutes(tmp_path / "a") == pytest.approx(3.0)


def test_earliest_command_starts_the_run(tmp_path):
    make_run(tmp_path / "a", 1000.0, 1600.0, extra=[("post.log.cmd", 1540.0)])
    assert run_minutes(tmp_path / "a") == pytest.approx(10.0)


def test_table_in_both_orders(tmp_path):
    make_run(tmp_path / "spec" / "line" / "tt", 0.0, 120.0)
    make_run(tmp_path / "spec" / "line" / "ss", 0.0, 480.0)
    make_run(tmp_path / "spec" / "cmp" / "tt", 0.0, 60.0)
    make_run(tmp_path / "faults" / "f1" / "run" / "spec" / "cmp" / "ff", 0.0, 30.0)
    make_run(tmp_path / "faults" / "f1", 0.0, 600.0)
    report = tmp_path / "spec" / "line" / "ss" / "command.log"
    report.write_text("line: used 7.5 CPU minutes\n")
    os.utime(report, (480.0, 480.0))
    table = collect(tmp_path)
    assert table[("spec", "line")] == {"tt": (pytest.approx(2.0), None), "ss": (pytest.approx(8.0), 7.5)}
    assert table[("fault f1", "cmp")] == {"ff": (pytest.approx(0.5), None)}
    text = markdown(table)
    assert "| spec | line | 2 | ss 8.0 (7.5), tt 2.0 | 10.0 | 7.5 (1 run) |" in text
    assert text.splitlines()[-1] == "| all | | 4 | | 11.5 | 7.5 |"


def test_cpu_lines_add_up(tmp_path):
    (tmp_path / "command.log").write_text("spacing: corner tt\nspacing: ngspice used 1.3 CPU minutes\n"
                                          "supply: ngspice used 0.4 CPU minutes\nerror_max_ps = 1.2\n")
    assert run_cpu(tmp_path) == pytest.approx(1.7)


def test_cpu_figure_wins_over_lines(tmp_path):
    (tmp_path / "command.log").write_text("model: line used 2.0 CPU minutes\ncpu_minutes = 16.0247\n")
    assert run_cpu(tmp_path) == pytest.approx(16.0247)


def test_no_cpu_report(tmp_path):
    assert run_cpu(tmp_path) is None
    (tmp_path / "command.log").write_text("loop: corner tt\nheld_cycles = 26\n")
    assert run_cpu(tmp_path) is None


@pytest.mark.parametrize("text", ["cpu_minutes = fast\n", "loop: used -3 CPU minutes\n",
                                  "loop: used nan CPU minutes\n"])
def test_garbled_cpu_fails(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(MeasError):
        run_cpu(tmp_path)


def test_missing_command_file_fails(tmp_path):
    os.makedirs(tmp_path / "spec" / "line" / "tt")
    (tmp_path / "spec" / "line" / "tt" / "run.log").write_text("x")
    with pytest.raises(MeasError, match="no command file"):
        collect(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MeasError, match="no spec folder"):
        collect(tmp_path)
    assert main([str(tmp_path / "none")]) == 1
    assert main([]) == 1
