import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import logic_sim  # noqa: E402

SCRIPT = ROOT / "measure/logic_sim.py"
NAMES = logic_sim.SIM_FIGURES
GOOD = """late at the falling edge within 0.2277 LSB of a trial level, cut short within 0.1250 LSB
wrong codes: 0, codes moved by late decisions: 118, decisions cut short by reset_b: 161
failures = 0
conversions = 500
late_decisions = 250
benches/logic_sim.sv:376: $finish called at 100209147 (1ps)
"""
RESET = "unknown bits before reset: 3, 23 and 43\nchecks = 279\nunknown_start = 3\nunknown_outputs = 0\n"
QUICK = ["--conversions", "200", "--late-conversions", "100"]


def test_good_output():
    assert logic_sim.parse_figures(GOOD, NAMES) == {"failures": 0, "conversions": 500, "late_decisions": 250}


def test_missing_figure_line():
    with pytest.raises(logic_sim.BenchError, match="late_decisions"):
        logic_sim.parse_figures(GOOD.replace("late_decisions = 250\n", ""), NAMES)


@pytest.mark.parametrize("line", ["failures = abc", "failures =", "failures = -1", "failures = 1.5",
                                  "failures = 2 3"])
def test_garbled_line(line):
    with pytest.raises(logic_sim.BenchError, match="garbled"):
        logic_sim.parse_figures(GOOD.replace("failures = 0", line), NAMES)


def test_figure_printed_twice():
    with pytest.raises(logic_sim.BenchError, match="twice"):
        logic_sim.parse_figures(GOOD + "failures = 0\n", NAMES)


def test_reset_figures():
    assert logic_sim.judge_reset(RESET)["unknown_outputs"] == 0


def test_reset_without_unknown_start():
    with pytest.raises(logic_sim.BenchError, match="unknown registers"):
        logic_sim.judge_reset(RESET.replace("unknown_start = 3", "unknown_start = 2"))


def test_reset_without_checks():
    with pytest.raises(logic_sim.BenchError, match="nothing"):
        logic_sim.judge_reset(RESET.replace("checks = 279", "checks = 0"))


def test_crash_exit(tmp_path):
    with pytest.raises(logic_sim.BenchError, match="exited with 3"):
        logic_sim.run_step([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "crash.log", 30)


def test_fatal_with_zero_exit(tmp_path):
    with pytest.raises(logic_sim.BenchError, match="fatal"):
        logic_sim.run_step([sys.executable, "-c", "print('FATAL: bench.sv:1: stop')"], tmp_path / "fatal.log", 30)


def test_time_out(tmp_path):
    with pytest.raises(logic_sim.BenchError, match="ran past"):
        logic_sim.run_step([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path / "slow.log", 0.5)


def test_missing_tool(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT)] + QUICK, capture_output=True, text=True,
                          env={"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "iverilog or vvp not found" in done.stderr
    assert "failures =" not in done.stdout


def run_bench(root, folder):
    done = subprocess.run([sys.executable, str(root / "measure/logic_sim.py")] + QUICK, capture_output=True,
                          text=True, env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(folder),
                                          "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")})
    assert done.returncode == 0, done.stderr
    return logic_sim.parse_figures(done.stdout, NAMES + ["unknown_outputs"])


def test_real_bench(tmp_path):
    figures = run_bench(ROOT, tmp_path)
    assert figures["failures"] == 0
    assert figures["conversions"] == 300
    assert figures["late_decisions"] > 0
    assert figures["unknown_outputs"] == 0


def test_planted_fault_is_caught(tmp_path):
    tree = tmp_path / "tree"
    for folder in ["model", "rtl", "benches", "measure", "tests/cases", "tests/faults"]:
        shutil.copytree(ROOT / folder, tree / folder)
    subprocess.run(["patch", "-p1", "-i", "tests/faults/early_valid.patch"], cwd=tree, check=True,
                   capture_output=True)
    figures = run_bench(tree, tmp_path / "run")
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0
