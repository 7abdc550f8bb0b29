import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_sequencer_testbench():
    result = subprocess.run(
        ["bash", str(ROOT / "tests" / "rtl" / "run_tb.sh")],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "failures = 0" in result.stdout.splitlines(), output
