import numpy as np
import pytest

from measure import wells

INPUTS = np.linspace(0.35, 0.85, 51)


def write(tmp_path, columns):
    path = tmp_path / "wells_sweep.txt"
    np.savetxt(path, np.column_stack(columns))
    return path


def sweep(offset_p=0.0, offset_n=0.0):
    """Pair source 0.1 V above the input at 0.35 V, rising half as fast."""
    source = 0.45 + 0.5 * (INPUTS - 0.35)
    return INPUTS, source, INPUTS + offset_p, INPUTS + offset_n


# KNOWN ANSWERS

def test_worst_at_the_low_end():
    inputs, source, wells_p, wells_n = sweep()
    assert wells.forward_bias(source, wells_p, wells_n) == pytest.approx(0.100)


@pytest.mark.parametrize("offset_p, offset_n, expected", [
    (-0.02, 0.01, 0.120),
    (0.01, -0.02, 0.120),
])
def test_worse_group_taken_in_both_orders(offset_p, offset_n, expected):
    inputs, source, wells_p, wells_n = sweep(offset_p, offset_n)
    assert wells.forward_bias(source, wells_p, wells_n) == pytest.approx(expected)


def test_reverse_bias_stays_negative():
    inputs, source, wells_p, wells_n = sweep(0.2, 0.2)
    assert wells.forward_bias(source, wells_p, wells_n) == pytest.approx(-0.100)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path, sweep())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wells.main([]) == 0
    out = capsys.readouterr().out
    assert "forward_bias_mv = 100.00" in out
    assert "source_035_mv = 450.00" in out
    assert "source_060_mv = 575.00" in out
    assert "source_085_mv = 700.00" in out


# BAD INPUT

def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wells.main([]) == 1
    assert "no such record" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "wells_sweep.txt").write_text("0.35 0.45 0.35 0.35\n0.36 x 0.36 0.36\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wells.main([]) == 1
    assert "unreadable" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    inputs, source, wells_p, _ = sweep()
    with pytest.raises(wells.RecordError, match="columns"):
        wells.read_record(write(tmp_path, (inputs, source, wells_p)))


def test_short_sweep_fails(tmp_path, monkeypatch, capsys):
    inputs, source, wells_p, wells_n = (column[:20] for column in sweep())
    write(tmp_path, (inputs, source, wells_p, wells_n))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wells.main([]) == 1
    assert "does not reach 0.6" in capsys.readouterr().err
