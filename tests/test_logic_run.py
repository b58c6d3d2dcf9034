import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
RUNNER = ROOT / "benches" / "logic" / "run.py"

spec = importlib.util.spec_from_file_location("logic_run", RUNNER)
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)


def text(name):
    return (CASES / name).read_text()


def test_counts_failed_checks_and_cases():
    failures, names = logic_run.bench_result(text("bench_two_failed.log"))
    assert (failures, len(names)) == (3, 4)


def test_clean_bench():
    failures, names = logic_run.bench_result(text("bench_clean.log"))
    assert (failures, names) == (0, ["cold_start_250mhz", "cold_start_500mhz", "sar_every_code"])


@pytest.mark.parametrize("name", [
    "bench_fail_without_count.log",
    "bench_count_without_fail.log",
    "bench_missing_case.log",
    "bench_garbled_case.log",
    "bench_no_failures.log",
    "bench_stopped.log",
    "bench_repeated_case.log",
])
def test_inconsistent_or_cut_log_fails(name):
    with pytest.raises(logic_run.BenchError):
        logic_run.bench_result(text(name))


def test_reset_unknowns_add_up_in_either_order():
    logs = [text("reset_clean.log"), text("reset_two_unknown.log"), text("reset_one_unknown.log")]
    assert logic_run.reset_result(logs) == 3
    assert logic_run.reset_result(logs[::-1]) == 3


def test_reset_clean():
    assert logic_run.reset_result([text("reset_clean.log")] * 3) == 0


def test_reset_run_cut_short_or_missing_fails():
    with pytest.raises(logic_run.BenchError):
        logic_run.reset_result([text("reset_clean.log"), text("reset_cut_short.log"), text("reset_clean.log")])
    with pytest.raises(logic_run.BenchError):
        logic_run.reset_result([text("reset_clean.log")] * 2)
    with pytest.raises(logic_run.BenchError):
        logic_run.reset_result([text("reset_clean.log"), "", text("reset_clean.log")])


def test_figure_printed_twice_fails():
    with pytest.raises(logic_run.BenchError):
        logic_run.figures("failures = 0\nfailures = 1\n")


def copy_tree(destination):
    for folder in ("rtl", "benches/logic", "model", "tests/cases/model"):
        shutil.copytree(ROOT / folder, destination / folder)


def run_runner(root, out):
    return subprocess.run([sys.executable, str(RUNNER), "--root", str(root), "--out", str(out)],
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=""))


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_compile_error_exits_without_figures(tmp_path):
    copy_tree(tmp_path / "tree")
    source = tmp_path / "tree" / "rtl" / "dll_ctrl.sv"
    source.write_text(source.read_text().replace("endmodule", "", 1))
    result = run_runner(tmp_path / "tree", tmp_path / "out")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_missing_source_exits_without_figures(tmp_path):
    copy_tree(tmp_path / "tree")
    (tmp_path / "tree" / "rtl" / "dll_sar.sv").unlink()
    result = run_runner(tmp_path / "tree", tmp_path / "out")
    assert result.returncode != 0
    assert "missing rtl/dll_sar.sv" in result.stderr
    assert " = " not in result.stdout


def test_runs_add_up_and_names_stay_apart():
    tt = logic_run.bench_result(text("bench_two_failed.log"))
    other = (1, ["ss_cold_start_250mhz", "ss_cold_start_500mhz"])
    assert logic_run.combined([tt, other]) == (4, 6)
    assert logic_run.combined([other, tt]) == (4, 6)
    with pytest.raises(logic_run.BenchError):
        logic_run.combined([tt, tt])
    with pytest.raises(logic_run.BenchError):
        logic_run.combined([])


def test_listed_miss_leaves_failures_with_its_checks():
    log = text("bench_two_failed.log")
    failures, names = logic_run.bench_result(log)
    assert logic_run.without_misses(failures, names, log, {"band_search_1p24": "why"}) == (2, ["band_search_1p24"])
    assert logic_run.without_misses(failures, names, log, {"sar_every_code": "why"}) == (1, ["sar_every_code"])
    assert logic_run.without_misses(failures, names, log, {"ss_band_search_1p24": "why"}) == (3, [])


def test_listed_miss_that_passes_fails():
    log = text("bench_two_failed.log")
    failures, names = logic_run.bench_result(log)
    with pytest.raises(logic_run.BenchError, match="passes"):
        logic_run.without_misses(failures, names, log, {"cold_start_250mhz": "why"})


def test_listed_misses_beyond_the_count_fail():
    log = text("bench_two_failed.log").replace("failures = 3", "failures = 1")
    with pytest.raises(logic_run.BenchError):
        logic_run.without_misses(1, ["band_search_1p24", "sar_every_code"], log,
                                 {"band_search_1p24": "why", "sar_every_code": "why"})
