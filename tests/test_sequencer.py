import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_testbench(root):
    result = subprocess.run(["bash", str(root / "tests" / "rtl" / "run_tb.sh")], cwd=root,
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_sequencer_testbench():
    # run_tb.sh fails on a crash, a missing count or a failed case that is not
    # in tests/rtl/listed_misses.txt; listed misses are printed and pass.
    status, output = run_testbench(ROOT)
    assert status == 0, output
    assert "failures = " in output
    if "listed miss" in output:
        print(output)


def sequencer_copy(folder, old, new):
    for part in ("rtl", "tests/rtl"):
        shutil.copytree(ROOT / part, folder / part)
    source = folder / "rtl" / "tm_sequencer.sv"
    text = source.read_text()
    assert text.count(old) == 1
    source.write_text(text.replace(old, new))
    return folder


def test_testbench_fails_a_late_handshake(tmp_path):
    # ready released through the synchroniser again, up to three clocks after start falls
    root = sequencer_copy(tmp_path, "assign ready    = ready_state & ~released;", "assign ready    = ready_state;")
    status, output = run_testbench(root)
    assert status != 0
    assert "unlisted failure: ready released" in output


def test_testbench_fails_a_reset_of_the_wrong_polarity(tmp_path):
    root = sequencer_copy(tmp_path, "(normal_enable & pd_reset_ext)", "(normal_enable & ~pd_reset_ext)")
    status, output = run_testbench(root)
    assert status != 0
    assert "unlisted failure: pd_reset_ext" in output
