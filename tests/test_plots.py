import pathlib
import shutil

import numpy as np
import pytest

from doc.plots import calibration, histogram, loop, spectrum
from test_loopgain import FREQUENCY, injections, write as write_loop

CASES = pathlib.Path(__file__).parent / "cases"
LARGEST_PNG = 100_000


def assert_small_png(path):
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < LARGEST_PNG


# RESIDUAL HISTOGRAM

def test_histogram_of_the_cases(tmp_path):
    png = tmp_path / "residual.png"
    assert histogram.main([str(CASES), "tt", str(png)]) == 0
    assert_small_png(png)


def test_histogram_reads_the_cases():
    population, seeds = histogram.read_corner(CASES, "tt")
    assert len(population) == 300
    assert population[0] == pytest.approx(-0.518)
    assert seeds[:, 0].tolist() == [1, 2, 3, 4, 5]
    assert seeds[1, 1] == pytest.approx(-0.44)


def test_histogram_without_a_corner_fails(tmp_path, capsys):
    assert histogram.main([str(CASES), "tt,ss_cold", str(tmp_path / "residual.png")]) == 1
    assert "population_ss_cold.csv: missing" in capsys.readouterr().err
    assert not (tmp_path / "residual.png").exists()


def test_histogram_without_seeds_fails(tmp_path):
    shutil.copy(CASES / "population_tt.csv", tmp_path)
    assert histogram.main([str(tmp_path), "tt", str(tmp_path / "residual.png")]) == 1


@pytest.mark.parametrize("line", ["0.12,0.3", "about 0.1", "nan", ""])
def test_histogram_garbled_population_fails(tmp_path, line):
    shutil.copy(CASES / "seeds_tt.csv", tmp_path)
    text = (CASES / "population_tt.csv").read_text()
    (tmp_path / "population_tt.csv").write_text(text + line + "\n" if line else "residual_mv\n")
    assert histogram.main([str(tmp_path), "tt", str(tmp_path / "residual.png")]) == 1


def test_histogram_garbled_seeds_fail(tmp_path):
    shutil.copy(CASES / "population_tt.csv", tmp_path)
    (tmp_path / "seeds_tt.csv").write_text("seed,residual_mv\n1;0.3\n")
    assert histogram.main([str(tmp_path), "tt", str(tmp_path / "residual.png")]) == 1


# LOOP GAIN

def test_loop_plot(tmp_path):
    schematic = write_loop(tmp_path, FREQUENCY, *injections(FREQUENCY)[:3])
    extracted_folder = tmp_path / "extracted"
    extracted_folder.mkdir()
    extracted = write_loop(extracted_folder, FREQUENCY, *injections(FREQUENCY, c_out=0.6e-12)[:3])
    png = tmp_path / "loop.png"
    assert loop.main([str(schematic), str(extracted), str(png)]) == 0
    assert_small_png(png)


def test_loop_plot_without_a_view_fails(tmp_path):
    schematic = write_loop(tmp_path, FREQUENCY, *injections(FREQUENCY)[:3])
    assert loop.main([str(schematic), str(tmp_path / "none.txt"), str(tmp_path / "loop.png")]) == 1


# SPECTRUM

def tone(frequency=10e3, amplitude=0.25, h3_dbc=-62.0):
    time = np.linspace(0, 300e-6, 6001)
    phase = 2 * np.pi * frequency * time
    return time, 0.6 + amplitude * (np.sin(phase) + 10 ** (h3_dbc / 20) * np.sin(3 * phase))


def test_spectrum_bins_hold_tone_and_harmonic():
    bins, amplitude = spectrum.spectrum(*tone(), 10e3)
    assert bins[2] == pytest.approx(10e3) and bins[6] == pytest.approx(30e3)
    assert amplitude[2] == pytest.approx(0.25, rel=1e-3)
    assert 20 * np.log10(amplitude[6] / amplitude[2]) == pytest.approx(-62, abs=0.1)
    assert 20 * np.log10(amplitude[4] / amplitude[2]) < -100


def test_spectrum_plot(tmp_path):
    record = tmp_path / "follower_out.txt"
    np.savetxt(record, np.column_stack(tone()))
    png = tmp_path / "spectrum.png"
    assert spectrum.main([str(record), str(png)]) == 0
    assert_small_png(png)


def test_spectrum_of_a_short_record_fails(tmp_path):
    time, value = tone()
    record = tmp_path / "follower_out.txt"
    np.savetxt(record, np.column_stack([time[:1000], value[:1000]]))
    assert spectrum.main([str(record), str(tmp_path / "spectrum.png")]) == 1


# CALIBRATION TRACE

def trace(tmp_path, names=None, rows=400):
    """A made-up trace: code 37 held from 20 us, lclk pulses at 10 and 30 us, cmp high after 25 us."""
    names = names or ["time", *calibration.NAMES, "v(out)", "v(inp)"]
    time = np.linspace(0, 40e-6, rows)
    columns = {name: np.zeros(rows) for name in names}
    columns["time"] = time
    for bit in (0, 2, 5):
        columns[f"v(xdut.code{bit})"] = np.where(time >= 20e-6, 1.2, 0.0)
    columns["v(xdut.lclk)"] = np.where((np.abs(time - 10e-6) < 0.5e-6) | (np.abs(time - 30e-6) < 0.5e-6), 1.2, 0)
    columns["v(xdut.cmp)"] = np.where(time >= 25e-6, 1.2, 0.0)
    columns["v(xdut.xanalog.ota_out)"] = np.full(rows, 0.6)
    path = tmp_path / "calibration_trace.txt"
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack([columns[name] for name in names]))
    return path


def test_calibration_code_and_decisions(tmp_path):
    data = calibration.read_trace(trace(tmp_path))
    code = calibration.code_of(data, 0.6)
    assert code[0] == 0 and code[-1] == 37
    moments, high = calibration.decisions(data, 0.6)
    assert moments * 1e6 == pytest.approx([10.5, 30.5], abs=0.15)
    assert high.tolist() == [False, True]


def test_calibration_plot(tmp_path):
    png = tmp_path / "calibration.png"
    assert calibration.main([str(trace(tmp_path)), str(png)]) == 0
    assert_small_png(png)


def test_calibration_trace_without_a_line_fails(tmp_path):
    names = ["time", *[name for name in calibration.NAMES if name != "v(xdut.cmp)"]]
    assert calibration.main([str(trace(tmp_path, names)), str(tmp_path / "calibration.png")]) == 1


def test_calibration_trace_with_a_garbled_row_fails(tmp_path):
    path = trace(tmp_path)
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert calibration.main([str(path), str(tmp_path / "calibration.png")]) == 1


def test_missing_calibration_trace_fails(tmp_path):
    assert calibration.main([str(tmp_path / "none.txt"), str(tmp_path / "calibration.png")]) == 1
