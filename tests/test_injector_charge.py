import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "injector_charge.sp"
CASES = Path(__file__).parent / "cases" / "injector"


def measurement_lines(bench):
    """The bench's timing parameters and its whole control block."""
    lines = bench.read_text().splitlines()
    timing = [line for line in lines if line.startswith((".param t_fire", ".csparam"))]
    start = lines.index(".control")
    stop = lines.index(".endc")
    assert len(timing) == 2, "timing parameters not found in the bench"
    return timing + lines[start:stop + 1]


def run_case(name, folder):
    """Runs a case circuit under the bench's own measurement and returns ngspice's output."""
    text = "\n".join([(CASES / name).read_text().rstrip(), *measurement_lines(BENCH), ".end", ""])
    deck = folder / name.replace(".cir", ".sp")
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def figure(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times:\n{output}"
    return float(found[0])


@pytest.mark.parametrize("case, charge, error", [
    ("rise_160f.cir", 16.0, 0.0),
    ("fall_160f.cir", -16.0, 200.0),
    ("rise_80f.cir", 8.0, 50.0),
])
def test_charge_of_an_ideal_capacitor(tmp_path, case, charge, error):
    status, output = run_case(case, tmp_path)
    assert status == 0, output
    assert figure(output, "charge_fc") == pytest.approx(charge, abs=0.02)
    assert figure(output, "error_pct") == pytest.approx(error, abs=0.15)


def test_standing_current_alone_reads_no_charge(tmp_path):
    status, output = run_case("flat_160f.cir", tmp_path)
    assert status == 0, output
    assert figure(output, "charge_fc") == pytest.approx(0.0, abs=0.02)


def test_missing_held_source_gives_no_charge(tmp_path):
    status, output = run_case("no_hold.cir", tmp_path)
    assert not re.search(r"^charge_fc = [-+0-9.]", output, re.M), output
    assert re.search(r"error|failed", output, re.I), output


def test_bench_without_control_block_is_refused(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text("\n".join(line for line in BENCH.read_text().splitlines() if line != ".endc") + "\n")
    with pytest.raises(ValueError):
        measurement_lines(broken)
