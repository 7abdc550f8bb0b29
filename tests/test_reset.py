import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "reset"


def run_reset(*design):
    return subprocess.run(["bash", str(ROOT / "tests" / "rtl" / "run_reset.sh"), *map(str, design)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    return re.findall(r"^(\w+) = (\S+)$", stdout, re.M)


def test_sequencer_leaves_no_output_unknown():
    result = run_reset()
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == [("unknown_outputs", "0")]


@pytest.mark.parametrize("case, output", [("unreset_hold.sv", "pd_hold"),
                                          ("floating_ready.sv", "ready"),
                                          ("unreset_hit_seen.sv", "hit_seen")])
def test_one_unknown_output_counts_one(case, output):
    result = run_reset(CASES / case)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == [("unknown_outputs", "1")]
    assert f"unknown after reset: {output}" in result.stdout


@pytest.mark.parametrize("case", ["absent.sv", "truncated.sv", "fatal_early.sv"])
def test_failed_run_prints_no_figure(case):
    result = run_reset(CASES / case)
    assert result.returncode != 0
    assert figures(result.stdout) == []
