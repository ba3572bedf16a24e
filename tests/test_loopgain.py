import numpy as np
import pytest
from scipy.optimize import brentq

from measure import loopgain

FREQUENCY = np.logspace(0, 9, 901)


def two_pole(frequency, dc_gain=1000.0, pole1=1e3, pole2=2e6):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def injections(frequency, gm=1e-4, pole=5e6, r_out=50e6, c_out=0.3e-12, r_load=2e3, c_load=2.5e-12):
    """Node a and b voltages and i(vinj) of a transconductor loop, and its true loop gain."""
    s = 2j * np.pi * frequency
    g = gm / (1 + s / (2 * np.pi * pole))
    y_out = 1 / r_out + s * c_out
    y_load = 1 / (r_load + 1 / (s * c_load))
    ratio_v = (g + y_load) / y_out
    v_a = -ratio_v / (1 + ratio_v)
    v_b = 1 / (1 + ratio_v)
    node = 1 / (y_out + y_load + g)
    i_inj = -node * y_load
    return v_a, v_b, i_inj, g / (y_out + y_load)


def write(tmp_path, frequency, v_a, v_b, i_inj):
    path = tmp_path / "loop_injection.txt"
    columns = [frequency, v_a.real, v_a.imag, v_b.real, v_b.imag, i_inj.real, i_inj.imag]
    np.savetxt(path, np.column_stack(columns))
    return path


# KNOWN ANSWERS

def test_double_injection_recovers_loop_gain():
    v_a, v_b, i_inj, truth = injections(FREQUENCY)
    assert np.allclose(loopgain.loop_gain(v_a, v_b, i_inj), truth, rtol=1e-9)


def test_margins_of_two_poles():
    dc_gain, ugf, phase_margin = loopgain.margins(FREQUENCY, two_pole(FREQUENCY))
    exact_ugf = brentq(lambda f: abs(two_pole(np.array([f]))[0]) - 1, 1e4, 1e8)
    exact_margin = 180 - np.degrees(np.arctan(exact_ugf / 1e3) + np.arctan(exact_ugf / 2e6))
    assert dc_gain == pytest.approx(60.0, abs=0.01)
    assert ugf == pytest.approx(exact_ugf, rel=2e-3)
    assert phase_margin == pytest.approx(exact_margin, abs=0.2)


def test_second_pole_lowers_margin():
    _, _, wide = loopgain.margins(FREQUENCY, two_pole(FREQUENCY, pole2=10e6))
    _, _, narrow = loopgain.margins(FREQUENCY, two_pole(FREQUENCY, pole2=1e6))
    assert wide > 80 > 60 > narrow


def test_positive_feedback_fails():
    with pytest.raises(loopgain.RecordError, match="not negative feedback"):
        loopgain.margins(FREQUENCY, -two_pole(FREQUENCY))


def test_no_crossing_fails():
    with pytest.raises(loopgain.RecordError, match="does not cross"):
        loopgain.margins(FREQUENCY[:300], two_pole(FREQUENCY[:300]))


# COMMAND LINE

def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    v_a, v_b, i_inj, truth = injections(FREQUENCY)
    write(tmp_path, FREQUENCY, v_a, v_b, i_inj)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main([]) == 0
    out = capsys.readouterr().out
    dc_gain, ugf, phase_margin = loopgain.margins(FREQUENCY, truth)
    assert f"dc_gain_db = {dc_gain:.2f}" in out
    assert f"ugf_mhz = {ugf / 1e6:.4f}" in out
    assert f"phase_margin_deg = {phase_margin:.2f}" in out


def test_swapped_nodes_change_the_answer(tmp_path, monkeypatch, capsys):
    v_a, v_b, i_inj, truth = injections(FREQUENCY)
    swapped = loopgain.loop_gain(v_b, v_a, i_inj)
    assert not np.allclose(swapped, truth, rtol=0.05)


# BAD INPUT

def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main([]) == 1
    assert "no such record" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "loop_injection.txt").write_text("1 0 0 1 0 0 -1\n10 0 0 1 0 oops -1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main([]) == 1
    assert "unreadable" in capsys.readouterr().err


def test_short_row_fails(tmp_path):
    path = tmp_path / "loop_injection.txt"
    path.write_text("".join(f"{10 ** k} 0 0 1 0 0\n" for k in range(6)))
    with pytest.raises(loopgain.RecordError, match="columns"):
        loopgain.read_record(path)


def test_falling_frequency_fails(tmp_path):
    v_a, v_b, i_inj, _ = injections(FREQUENCY)
    path = write(tmp_path, FREQUENCY[::-1], v_a, v_b, i_inj)
    with pytest.raises(loopgain.RecordError, match="rise"):
        loopgain.read_record(path)
