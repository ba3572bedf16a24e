import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Stand-ins for the kit cells and drosa. done rises at done_at, and out - inp reads 5 mV for
# 1.5 us after it, then 2 mV with trim_en low and 0.3 mV with trim_en high. Before done out
# sits at vref, as in calibration. The code lines hold 33.
CELLS = """
.subckt sky130_fd_sc_hd__inv_1 a vgnd vnb vpb vpwr y
bout y 0 v = v(a) > 0.6 ? 0 : 1.2
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
rc c0 c1 1meg
.ends
.subckt drosa vdd vss inp out vref ibias clk en trim_en done
vdone done 0 pwl(0 0 {done_at} 0 {done_at + 5n} 1.2)
bout out 0 v = v(done) < 0.6 ? v(vref) : v(inp) + (time < done_at + 1.5u ? 5m : (v(trim_en) > 0.6 ? 0.3m : 2m))
rsupply vdd vss 30k
ribias ibias vss 10k
vcode0 code0 0 1.2
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 1.2
.ends
"""


def run_deck(tmp_path, done_at):
    text = (ROOT / "benches/calibration.sp").read_text()
    includes = re.findall(r"(?m)^\.include \$ROOT/\S+\n", text)
    assert len(includes) == 3
    text = text.replace(includes[0], f".param vdd=1.2 done_at={done_at}\n{CELLS}")
    for include in includes[1:]:
        text = text.replace(include, "")
    text = text.replace(".control\n", ".csparam decide_step=20e-9\n.control\n", 1)
    deck = tmp_path / "windows.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", log))
    return figures, log


def test_windows_of_an_early_done(tmp_path):
    figures, _ = run_deck(tmp_path, "45.5u")
    assert float(figures["cal_time_us"]) == pytest.approx(33.5, abs=0.01)
    assert float(figures["offset_untrimmed_mv"]) == pytest.approx(2.0, abs=1e-6)
    assert float(figures["residual_offset_mv"]) == pytest.approx(0.3, abs=1e-6)
    assert float(figures["follow_low_mv"]) == pytest.approx(0.3, abs=1e-6)
    assert float(figures["follow_high_mv"]) == pytest.approx(0.3, abs=1e-6)
    assert figures["trim_code"] == "33"
    assert float(figures["power_uw"]) > 0


def test_window_waits_for_a_later_done(tmp_path):
    figures, _ = run_deck(tmp_path, "47u")
    assert float(figures["offset_untrimmed_mv"]) == pytest.approx(2.0, abs=1e-6)


def test_done_too_late_for_a_window_fails(tmp_path):
    figures, log = run_deck(tmp_path, "48.2u")
    assert "offset_untrimmed_mv" not in figures
    assert re.search(r"(?m)^Error: .*untrimmed", log)
    assert float(figures["residual_offset_mv"]) == pytest.approx(0.3, abs=1e-6)
