import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_sequencer_testbench():
    result = subprocess.run(["bash", str(ROOT / "tests" / "rtl" / "run_tb.sh")], cwd=ROOT,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    # run_tb.sh fails on a crash, a missing count or a failed case that is not
    # in tests/rtl/listed_misses.txt; listed misses are printed and pass.
    assert result.returncode == 0, output
    if "listed miss" in result.stdout:
        print(output)
