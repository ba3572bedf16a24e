import numpy as np
import pytest

from measure import thd

FREQUENCY = 10e3


def record(levels_dbc, amplitude=0.25, offset=0.6, points=4001, jitter=False):
    """Two periods of a tone with harmonics at the given levels (h2 first)."""
    time = np.linspace(0, 2 / FREQUENCY, points)
    if jitter:
        rng = np.random.default_rng(7)
        time[1:-1] += rng.uniform(-0.3, 0.3, points - 2) * (time[1] - time[0])
    phase = 2 * np.pi * FREQUENCY * time
    value = offset + amplitude * np.sin(phase)
    for order, level in enumerate(levels_dbc, start=2):
        value += amplitude * 10 ** (level / 20) * np.sin(order * phase + 0.3 * order)
    return time, value


def write(tmp_path, time, value, name="follower_out.txt"):
    path = tmp_path / name
    np.savetxt(path, np.column_stack([time, value]))
    return path


# KNOWN ANSWERS

def test_known_thd():
    amplitudes = thd.harmonics(*record([-60, -66]), FREQUENCY)
    expected = 10 * np.log10(10 ** -6 + 10 ** -6.6)
    assert thd.thd_dbc(amplitudes) == pytest.approx(expected, abs=0.05)


def test_doubled_harmonic_moves_six_db():
    base = thd.thd_dbc(thd.harmonics(*record([-60]), FREQUENCY))
    doubled = thd.thd_dbc(thd.harmonics(*record([-60 + 20 * np.log10(2)]), FREQUENCY))
    assert doubled - base == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("h2, h3", [(-58, -71), (-71, -58)])
def test_harmonic_order_both_ways(h2, h3):
    amplitudes = thd.harmonics(*record([h2, h3]), FREQUENCY)
    levels = 20 * np.log10(amplitudes[1:3] / amplitudes[0])
    assert levels == pytest.approx([h2, h3], abs=0.05)


def test_fundamental_amplitude():
    amplitudes = thd.harmonics(*record([-70], amplitude=0.25), FREQUENCY)
    assert amplitudes[0] == pytest.approx(0.25, rel=1e-3)


def test_uneven_time_steps():
    amplitudes = thd.harmonics(*record([-60], points=8001, jitter=True), FREQUENCY)
    assert thd.thd_dbc(amplitudes) == pytest.approx(-60, abs=0.1)


def test_last_periods_taken(tmp_path):
    head_time, head_value = record([-30])
    tail_time, tail_value = record([-60])
    time = np.concatenate([head_time, tail_time[1:] + head_time[-1]])
    value = np.concatenate([head_value, tail_value[1:]])
    # the step where the two records meet spreads a little energy, hence the wider bound
    assert thd.thd_dbc(thd.harmonics(time, value, FREQUENCY)) == pytest.approx(-60, abs=0.5)


# COMMAND LINE

def test_main_prints_figure(tmp_path, monkeypatch, capsys):
    write(tmp_path, *record([-62]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert thd.main([]) == 0
    assert "thd_dbc = -62.00" in capsys.readouterr().out


# BAD INPUT

def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert thd.main([]) == 1
    assert "no such record" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "follower_out.txt").write_text("0 0.6\n1e-6 0.61\nnan-ish garbage\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert thd.main([]) == 1
    assert "unreadable" in capsys.readouterr().err


def test_short_record_fails(tmp_path):
    time, value = record([-60])
    with pytest.raises(thd.RecordError, match="shorter"):
        thd.harmonics(time[: len(time) // 2], value[: len(time) // 2], FREQUENCY)


def test_time_going_back_fails(tmp_path):
    time, value = record([-60])
    time[100], time[101] = time[101], time[100]
    with pytest.raises(thd.RecordError, match="does not rise"):
        thd.read_record(write(tmp_path, time, value))


def test_flat_record_fails():
    time = np.linspace(0, 2 / FREQUENCY, 1000)
    with pytest.raises(thd.RecordError, match="fundamental"):
        thd.thd_dbc(thd.harmonics(time, np.full_like(time, 0.6), FREQUENCY))
