import pathlib
import shutil
import subprocess

import pytest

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


# SELF-TRIGGERED READOUT AND DISCRIMINATOR CHECK
@pytest.mark.parametrize("old, new, message", [
    # hit_latch left free through SETTLE keeps a hit from before ARMED
    ("(state_next == ARMED || state_next == HOLD || state_next == READY)",
     "(state_next == ARMED || state_next == HOLD || state_next == READY || state_next == SETTLE)",
     "unlisted failure: pd_reset glitched low"),
    # a toggle capture cancels two hits within one clock
    ("            hit_latch <= 1'b1;", "            hit_latch <= ~hit_latch;",
     "unlisted failure: two hits within one clock: pd_hold"),
    # the detector released through the synchroniser, a clock late
    ("(self_enable & ~hit_latch)", "(self_enable & ~hit_meta)",
     "unlisted failure: first event: pd_reset still high 2 ns after hit"),
    # test ignored in ARMED leaves the tester waiting
    ("                if (mode_change) begin\n                    state_next = RESET;\n"
     "                    count_next = 6'(RESET_CLOCKS - 1);\n                end else if (hit_sync) begin",
     "                if (!self_sync) begin\n                    state_next = RESET;\n"
     "                    count_next = 6'(RESET_CLOCKS - 1);\n                end else if (hit_sync) begin",
     "unlisted failure: TEST_IDLE after ARMED"),
    # ready released through the synchroniser in self-triggered readout
    ("assign release_clock = start ^ self_enable;", "assign release_clock = start;",
     "unlisted failure: first event: ready released"),
    # ARMED entered while the reader still holds start
    ("                    end else if (!start_sync) begin\n                        state_next = ARMED;",
     "                    end else begin\n                        state_next = ARMED;",
     "unlisted failure: start held 20 clocks: ARMED with no event"),
    # a hit outside the test-mode window is seen
    ("hit_seen <= hit_seen | inj_fire;", "hit_seen <= 1'b1;",
     "unlisted failure: hit in TRACK: hit_seen 1"),
    # hit_seen kept through RESET
    ("assign seen_clear_n = rst_sync_n & ~reset_clocked;", "assign seen_clear_n = rst_sync_n;",
     "unlisted failure: hit in WAIT: hit_seen not cleared in RESET"),
])
def test_testbench_fails_a_broken_self_trigger(tmp_path, old, new, message):
    root = sequencer_copy(tmp_path, old, new)
    status, output = run_testbench(root)
    assert status != 0
    assert message in output, output
