import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
LEAKAGE = 100e-9

DECK = """* shot resistor alone
.param ileak={leakage}
{resistor}
vreturn {far} 0 0
iprobe 0 {near} dc 0 ac 1
.options temp={temperature}
.control
noise v({near}) iprobe lin 3 1k 3k 1
setplot noise1
print onoise_spectrum[1]
.endc
.end
"""


def bench_resistor():
    """The noise bench's shot resistor, as the bench writes it."""
    text = (ROOT / "benches" / "noise.sp").read_text()
    lines = [line for line in text.splitlines() if line.lower().startswith("rshot ")]
    assert len(lines) == 1, "benches/noise.sp has no single rshot line"
    return lines[0]


def output_noise(tmp_path, resistor, temperature):
    deck = tmp_path / "shot.sp"
    near, far = resistor.split()[1:3]
    deck.write_text(DECK.format(leakage=LEAKAGE, resistor=resistor, temperature=temperature, near=near, far=far))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    found = re.search(r"onoise_spectrum\[1\] = (\S+)", run.stdout)
    assert run.returncode == 0 and found, run.stdout + run.stderr
    return float(found.group(1))


def shot_voltage(resistor):
    """2qI of the leakage through the resistor's own value, as a voltage density."""
    ohms = 2 * BOLTZMANN * 300.15 / (ELECTRON * LEAKAGE)
    assert "2*1.380649e-23*300.15/(1.602177e-19*ileak)" in resistor.replace(" ", "")
    return math.sqrt(2 * ELECTRON * LEAKAGE) * ohms


@pytest.mark.parametrize("temperature", [-40, 27, 85])
def test_bench_resistor_gives_2qi_at_every_corner_temperature(tmp_path, temperature):
    resistor = bench_resistor()
    assert output_noise(tmp_path, resistor, temperature) == pytest.approx(shot_voltage(resistor), rel=2e-3)


def test_instance_temperature_of_27_reads_high(tmp_path):
    # The case the bench avoids: 54 C of thermal noise, 4.4 % high in amplitude.
    resistor = re.sub(r"temp=\S+", "temp=27", bench_resistor())
    ratio = output_noise(tmp_path, resistor, 27) / shot_voltage(resistor)
    assert ratio == pytest.approx(math.sqrt((273.15 + 54) / 300.15), rel=2e-3)
