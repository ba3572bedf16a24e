import numpy as np
import pytest

from measure import dac_linearity

CODES = np.arange(64)


def bowed(lsb=1.0, bow_lsb=0.3, start=-30.0):
    """A transfer with a sine bow of known INL that is zero at both ends."""
    return start + lsb * CODES + bow_lsb * lsb * np.sin(np.pi * CODES / 63)


def write(tmp_path, codes, offsets, name="trim_transfer.txt"):
    path = tmp_path / name
    np.savetxt(path, np.column_stack([codes, offsets]))
    return path


# KNOWN ANSWERS

def test_step_from_end_points():
    lsb, steps, dnl, inl = dac_linearity.linearity(bowed(lsb=0.95))
    assert lsb == pytest.approx(0.95, rel=1e-12)
    assert len(steps) == 63 and len(dnl) == 63 and len(inl) == 64


def test_bow_gives_known_inl():
    lsb, _, dnl, inl = dac_linearity.linearity(bowed(bow_lsb=0.3))
    assert inl == pytest.approx(0.3 * np.sin(np.pi * CODES / 63), abs=1e-12)
    assert dac_linearity.worst(inl)[1] == pytest.approx(0.3, abs=1e-3)
    assert dac_linearity.worst(dnl)[1] == pytest.approx(0.3 * np.pi / 63, rel=2e-3)


def test_doubled_bow_doubles_inl():
    single = dac_linearity.worst(dac_linearity.linearity(bowed(bow_lsb=0.3))[3])[1]
    double = dac_linearity.worst(dac_linearity.linearity(bowed(bow_lsb=0.6))[3])[1]
    assert double == pytest.approx(2 * single, rel=1e-9)


def test_falling_transfer_reads_the_same():
    rising = dac_linearity.linearity(bowed(lsb=1.1))
    falling = dac_linearity.linearity(-bowed(lsb=1.1))
    assert falling[0] == pytest.approx(-1.1)
    assert falling[2] == pytest.approx(rising[2], abs=1e-12)
    assert falling[3] == pytest.approx(rising[3], abs=1e-12)


def test_wide_carry_step():
    offsets = 1.0 * CODES
    offsets[32:] += 0.63
    lsb, _, dnl, inl = dac_linearity.linearity(offsets)
    assert lsb == pytest.approx(1.01)
    index, value = dac_linearity.worst(dnl)
    assert index == 31
    assert value == pytest.approx(1.63 / 1.01 - 1, rel=1e-9)


@pytest.mark.parametrize("values, index, value", [
    ([0.1, -0.5, 0.3], 1, -0.5),
    ([0.1, 0.5, -0.3], 1, 0.5),
    ([-0.3, 0.2], 0, -0.3),
    ([0.2, -0.3], 1, -0.3),
])
def test_worst_keeps_sign_in_both_orders(values, index, value):
    assert dac_linearity.worst(np.array(values)) == (index, value)


def test_monotonic_transfer_has_no_reversal():
    lsb, steps, _, _ = dac_linearity.linearity(bowed())
    assert len(dac_linearity.reversals(steps, lsb)) == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_reversal_found_either_direction(sign):
    offsets = 1.0 * CODES
    offsets[40:] -= 1.5
    lsb, steps, _, _ = dac_linearity.linearity(sign * offsets)
    assert list(dac_linearity.reversals(steps, lsb)) == [39]


# WHOLE MEASUREMENT

def test_main_prints_and_writes_table(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, CODES, bowed(lsb=0.9, bow_lsb=-0.25))
    assert dac_linearity.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["lsb_mv"]) == pytest.approx(0.9, rel=1e-4)
    assert float(printed["inl_worst_lsb"]) == pytest.approx(-0.25, abs=2e-3)
    assert printed["reversals"] == "0"
    table = np.genfromtxt(tmp_path / "dac_transfer.csv", delimiter=",", names=True)
    assert len(table) == 64
    assert table["inl_lsb"][0] == pytest.approx(0) and table["inl_lsb"][63] == pytest.approx(0)


# BROKEN INPUTS

def test_missing_record_fails(tmp_path):
    assert dac_linearity.main([str(tmp_path / "none.txt")]) == 1


def test_short_record_fails(tmp_path):
    path = write(tmp_path, CODES[:63], bowed()[:63])
    assert dac_linearity.main([str(path), "--table", str(tmp_path / "t.csv")]) == 1


def test_wrong_codes_fail(tmp_path):
    path = write(tmp_path, CODES * 2, bowed())
    assert dac_linearity.main([str(path), "--table", str(tmp_path / "t.csv")]) == 1


def test_three_columns_fail(tmp_path):
    path = tmp_path / "trim_transfer.txt"
    np.savetxt(path, np.column_stack([CODES, bowed(), bowed()]))
    assert dac_linearity.main([str(path), "--table", str(tmp_path / "t.csv")]) == 1


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path, CODES, bowed())
    lines = path.read_text().splitlines()
    lines[10] = "1.0e+01 nan"
    path.write_text("\n".join(lines) + "\n")
    assert dac_linearity.main([str(path), "--table", str(tmp_path / "t.csv")]) == 1


def test_flat_transfer_fails():
    with pytest.raises(dac_linearity.RecordError):
        dac_linearity.linearity(np.zeros(64))
