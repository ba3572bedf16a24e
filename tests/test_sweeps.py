import csv

import numpy as np
import pytest

from measure import sweeps


def read_rows(path):
    with open(path) as stream:
        return list(csv.DictReader(stream))


def transfer_run(out, corner, lsb, bow_lsb):
    folder = out / "spec" / "trim_transfer" / corner
    folder.mkdir(parents=True)
    codes = np.arange(64)
    offsets = -32 * lsb + lsb * codes + bow_lsb * lsb * np.sin(np.pi * codes / 63)
    np.savetxt(folder / "trim_transfer.txt", np.column_stack([codes, offsets]))
    return folder


def sweep_run(out, corner, amplitude, frequency, h3_dbc, point=True):
    folder = out / "spec" / "follower_sweep" / f"{corner}_inp_amplitude_{amplitude}_inp_frequency_{frequency}"
    folder.mkdir(parents=True)
    time = np.linspace(0, 100e-6 + 2 / frequency, 20001)
    phase = 2 * np.pi * frequency * time
    value = 0.6 + amplitude * (np.sin(phase) + 10 ** (h3_dbc / 20) * np.sin(3 * phase))
    np.savetxt(folder / "follower_out.txt", np.column_stack([time, value]))
    if point:
        (folder / "sweep_point.txt").write_text(f"{amplitude} {frequency}\n")
    return folder


# DAC TRANSFER

def test_dac_table_per_corner(tmp_path):
    out, records = tmp_path / "runs", tmp_path / "records"
    transfer_run(out, "tt", 1.0, 0.1)
    transfer_run(out, "ff_hot", 1.2, -0.4)
    assert sweeps.main(["dac", str(out), str(records)]) == 0
    rows = {row["run"]: row for row in read_rows(records / "dac_linearity.csv")}
    assert float(rows["tt"]["lsb_mv"]) == pytest.approx(1.0)
    assert float(rows["ff_hot"]["lsb_mv"]) == pytest.approx(1.2)
    assert float(rows["tt"]["inl_worst_lsb"]) == pytest.approx(0.1, abs=1e-3)
    assert float(rows["ff_hot"]["inl_worst_lsb"]) == pytest.approx(-0.4, abs=1e-3)
    assert rows["tt"]["reversals"] == "0"
    assert (records / "dac_transfer_ff_hot.csv").is_file()


def test_dac_nominal_and_seeded_runs(tmp_path):
    nominal, seeded, records = tmp_path / "nominal", tmp_path / "seeded", tmp_path / "records"
    transfer_run(nominal, "tt", 1.0, 0.1)
    transfer_run(seeded, "tt_sample_1", 1.0, 0.2)
    transfer_run(seeded, "tt_sample_2", 1.0, -0.3)
    assert sweeps.main(["dac", str(nominal), str(seeded), str(records)]) == 0
    rows = read_rows(records / "dac_linearity.csv")
    assert [row["run"] for row in rows] == ["tt", "tt_sample_1", "tt_sample_2"]
    assert [float(row["inl_worst_lsb"]) for row in rows] == pytest.approx([0.1, 0.2, -0.3], abs=1e-3)
    summary = read_rows(records / "dac_linearity_summary.csv")
    assert [(row["corner"], row["runs"]) for row in summary] == [("tt", "3")]
    assert float(summary[0]["inl_worst_lsb"]) == pytest.approx(-0.3, abs=1e-3)


@pytest.mark.parametrize("first, second, worst", [("0.25", "-0.40", -0.40), ("-0.25", "0.40", 0.40),
                                                  ("0.40", "-0.25", 0.40), ("-0.40", "0.25", -0.40)])
def test_dac_summary_keeps_the_worst_either_order(first, second, worst):
    rows = [{"run": run, "lsb_mv": lsb, "dnl_worst_lsb": value, "inl_worst_lsb": value, "reversals": reversals}
            for run, lsb, value, reversals in [("ss_cold_sample_1", "0.93", first, "0"),
                                               ("ss_cold_sample_2", "0.95", second, "1")]]
    (summary,) = sweeps.dac_summary(rows)
    assert summary["corner"] == "ss_cold"
    assert float(summary["dnl_worst_lsb"]) == pytest.approx(worst)
    assert float(summary["inl_worst_lsb"]) == pytest.approx(worst)
    assert summary["lsb_mv"] == "0.9300 to 0.9500"
    assert summary["reversals"] == "1"


def test_dac_without_runs_fails(tmp_path):
    assert sweeps.main(["dac", str(tmp_path / "runs"), str(tmp_path / "records")]) == 1


def test_dac_with_missing_record_fails(tmp_path):
    out = tmp_path / "runs"
    transfer_run(out, "tt", 1.0, 0.1)
    (out / "spec" / "trim_transfer" / "ss_cold").mkdir()
    assert sweeps.main(["dac", str(out), str(tmp_path / "records")]) == 1


# THD SWEEP

def test_thd_rows_from_two_sweeps(tmp_path):
    amplitude_out, frequency_out, records = tmp_path / "a", tmp_path / "f", tmp_path / "records"
    sweep_run(amplitude_out, "tt", 0.05, 10000.0, -70)
    sweep_run(amplitude_out, "tt", 0.25, 10000.0, -58)
    sweep_run(frequency_out, "ss_cold", 0.25, 2000.0, -64)
    assert sweeps.main(["thd", str(amplitude_out), str(frequency_out), str(records)]) == 0
    rows = read_rows(records / "thd_sweep.csv")
    assert [(row["corner"], row["amplitude_vpp"], row["frequency_khz"]) for row in rows] == [
        ("ss_cold", "0.5", "2"), ("tt", "0.1", "10"), ("tt", "0.5", "10")]
    assert [float(row["thd_dbc"]) for row in rows] == pytest.approx([-64, -70, -58], abs=0.05)
    assert float(rows[2]["fundamental_mv"]) == pytest.approx(250, rel=1e-3)


def test_thd_frequency_taken_from_the_run(tmp_path):
    out = tmp_path / "runs"
    sweep_run(out, "tt", 0.25, 1000.0, -61)
    rows = sweeps.thd_rows([out])
    assert float(rows[0]["h3_dbc"]) == pytest.approx(-61, abs=0.05)


def test_thd_without_point_fails(tmp_path):
    out = tmp_path / "runs"
    sweep_run(out, "tt", 0.25, 10000.0, -61, point=False)
    assert sweeps.main(["thd", str(out), str(tmp_path / "records")]) == 1


def test_thd_with_garbled_point_fails(tmp_path):
    out = tmp_path / "runs"
    folder = sweep_run(out, "tt", 0.25, 10000.0, -61)
    (folder / "sweep_point.txt").write_text("0.25\n")
    assert sweeps.main(["thd", str(out), str(tmp_path / "records")]) == 1


def test_unswept_folder_fails(tmp_path):
    out = tmp_path / "runs"
    folder = sweep_run(out, "tt", 0.25, 10000.0, -61)
    folder.rename(folder.parent / "tt")
    assert sweeps.main(["thd", str(out), str(tmp_path / "records")]) == 1


# LOOP OVER THE OUTPUT SWING

def loop_run(out, corner, level, gain, ugf, margin, output=None, post=None):
    folder = out / "spec" / "loop" / f"{corner}_inp_dc_{level}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"Circuit: loop\nota_out_v = {level if output is None else output}\n")
    if post is None:
        post = f"dc_gain_db = {gain}\nugf_mhz = {ugf}\nphase_margin_deg = {margin}\n"
    (folder / "post.log").write_text(post)
    return folder


def test_loop_table_by_corner_and_level(tmp_path):
    out, records = tmp_path / "runs", tmp_path / "records"
    loop_run(out, "tt", 0.85, 55.1, 1.21, 70.5)
    loop_run(out, "tt", 0.35, 52.3, 1.45, 62.5)
    loop_run(out, "ff_hot", 0.6, 59.7, 1.15, 69.0, output=0.6012)
    assert sweeps.main(["loop", str(out), str(records)]) == 0
    rows = read_rows(records / "loop_swing.csv")
    assert [(row["corner"], row["output_v"]) for row in rows] == [("ff_hot", "0.6"), ("tt", "0.35"), ("tt", "0.85")]
    assert [float(row["dc_gain_db"]) for row in rows] == [59.7, 52.3, 55.1]
    assert [float(row["ugf_mhz"]) for row in rows] == [1.15, 1.45, 1.21]
    assert [float(row["phase_margin_deg"]) for row in rows] == [69.0, 62.5, 70.5]
    assert rows[0]["ota_out_v"] == "0.6012"


def test_loop_takes_the_last_printed_value(tmp_path):
    out = tmp_path / "runs"
    loop_run(out, "tt", 0.6, 0, 0, 0, post="dc_gain_db = 40\ndc_gain_db = 61.5\nugf_mhz = 1.3\nphase_margin_deg = 68\n")
    (row,) = sweeps.loop_rows([out])
    assert row["dc_gain_db"] == "61.50"


@pytest.mark.parametrize("post", [
    "dc_gain_db = 61.5\nugf_mhz = 1.3\n",
    "dc_gain_db = 61.5\nugf_mhz = fast\nphase_margin_deg = 68\n",
    "dc_gain_db = nan\nugf_mhz = 1.3\nphase_margin_deg = 68\n",
    "",
])
def test_loop_with_missing_or_garbled_figure_fails(tmp_path, post):
    out = tmp_path / "runs"
    loop_run(out, "tt", 0.6, 0, 0, 0, post=post)
    assert sweeps.main(["loop", str(out), str(tmp_path / "records")]) == 1


def test_loop_without_post_log_fails(tmp_path):
    out = tmp_path / "runs"
    folder = loop_run(out, "tt", 0.6, 61.5, 1.3, 68)
    (folder / "post.log").unlink()
    assert sweeps.main(["loop", str(out), str(tmp_path / "records")]) == 1


def test_loop_off_its_level_fails(tmp_path):
    out = tmp_path / "runs"
    loop_run(out, "ss_cold", 0.35, 52.4, 1.5, 66, output=0.6)
    assert sweeps.main(["loop", str(out), str(tmp_path / "records")]) == 1


def test_loop_folder_without_level_fails(tmp_path):
    out = tmp_path / "runs"
    folder = loop_run(out, "tt", 0.6, 61.5, 1.3, 68)
    folder.rename(folder.parent / "tt")
    assert sweeps.main(["loop", str(out), str(tmp_path / "records")]) == 1
