from pathlib import Path

import numpy as np
import pytest

from easel.rawfile import RawFileError, read_raw

CASES = Path(__file__).parent / "cases"
RC = 1e-6
CORNER = 1 / (2 * np.pi * RC)


def test_tran_binary_step():
    (plot,) = read_raw(CASES / "rc_tran.raw")
    assert plot.name == "Transient Analysis"
    assert plot.names == ["time", "v(in)", "v(out)", "i(v1)"]
    assert not plot.complex

    output = np.interp(RC, plot["time"], plot["v(out)"])
    assert output == pytest.approx(1 - np.exp(-1), rel=2e-3)
    assert plot["V(OUT)"] is plot["v(out)"]


def test_ac_binary_corner():
    (plot,) = read_raw(CASES / "rc_ac.raw")
    assert plot.complex
    freq = plot["frequency"]
    assert freq.dtype == np.float64
    assert freq[0] == pytest.approx(1e3)

    response = plot["v(out)"] / plot["v(in)"]
    magnitude = np.interp(np.log(CORNER), np.log(freq), np.abs(response))
    phase = np.interp(np.log(CORNER), np.log(freq), np.degrees(np.angle(response)))
    assert magnitude == pytest.approx(1 / np.sqrt(2), rel=2e-3)
    assert phase == pytest.approx(-45, abs=0.3)

    exact = 1 / (1 + 1j * freq / CORNER)
    assert np.allclose(response, exact, rtol=1e-6)


def test_ascii_matches_binary():
    (tran_binary,) = read_raw(CASES / "rc_tran.raw")
    (tran_ascii,) = read_raw(CASES / "rc_tran_ascii.raw")
    assert tran_ascii.names == ["time", "v(in)", "v(out)"]
    assert np.allclose(tran_ascii["v(out)"], tran_binary["v(out)"], rtol=1e-12, atol=1e-15)

    (ac_binary,) = read_raw(CASES / "rc_ac.raw")
    (ac_ascii,) = read_raw(CASES / "rc_ac_ascii.raw")
    assert ac_ascii.complex
    assert np.allclose(ac_ascii["v(out)"], ac_binary["v(out)"], rtol=1e-12)
    assert np.allclose(ac_ascii["frequency"], ac_binary["frequency"], rtol=1e-12)


def test_noise_two_plots():
    spectrum, total = read_raw(CASES / "rc_noise.raw")
    assert spectrum.name == "Noise Spectral Density Curves"
    assert spectrum.names == ["frequency", "inoise_spectrum", "onoise_spectrum"]
    assert total.name == "Integrated Noise"
    assert total["onoise_total"].shape == (1,)

    # kT/C of the 1 nF capacitor at 27 C
    kt_over_c = 1.380649e-23 * 300.15 / 1e-9
    assert total["onoise_total"][0] == pytest.approx(np.sqrt(kt_over_c), rel=1e-2)
    assert spectrum["onoise_spectrum"][0] == pytest.approx(np.sqrt(4 * kt_over_c * RC), rel=1e-3)


def test_missing_file():
    path = CASES / "no_such_file.raw"
    with pytest.raises(FileNotFoundError, match="no_such_file.raw"):
        read_raw(path)


@pytest.mark.parametrize("name", ["rc_tran_cut.raw", "rc_noise_cut.raw", "rc_ac_ascii_cut.raw"])
def test_truncated_file(name):
    with pytest.raises(RawFileError, match=f"{name}.*truncated"):
        read_raw(CASES / name)


@pytest.mark.parametrize("name, problem", [("rc_tran_garbled.raw", "not a count"),
                                           ("rc_ac_ascii_garbled.raw", "bad variable line")])
def test_garbled_header(name, problem):
    with pytest.raises(RawFileError, match=f"{name}.*{problem}"):
        read_raw(CASES / name)


def test_trailing_garbage(tmp_path):
    path = tmp_path / "extra.raw"
    path.write_bytes((CASES / "rc_tran.raw").read_bytes() + b"\x00\x01junk")
    with pytest.raises(RawFileError, match="extra.raw"):
        read_raw(path)


def test_error_is_value_error():
    assert issubclass(RawFileError, ValueError)


def test_repeated_and_spaced_names_are_kept():
    plot = read_raw(CASES / "duplicate_names.raw")[-1]
    assert plot.names == ["frequency", "onoise_n.xm1_flicker", "onoise_n.xm1_flicker#2",
                          "onoise_n.xr1_body thermal noise"]
    assert plot["onoise_n.xm1_flicker#2"][1] == 5.0e-9
    assert plot["onoise_n.xr1_body thermal noise"][0] == 3.0e-9
