import pytest

from measure import op_audit

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
FILES = [name for _, name in op_audit.INPUTS]


def schematic(tmp_path):
    """drosa_core holding drosa_ota as x1: XM1 a pfet on ports, XM2..XM13 nfets on inner nets."""
    lines = [".subckt drosa_core vdd vss inp ota_out",
             "x1 vdd vss inp ota_out drosa_ota",
             ".ends",
             "",
             "* inner cell",
             ".subckt drosa_ota vdd vss inp ota_out",
             f"XM1 ota_out inp vdd vdd {PFET} L=1 W=2 nf=1",
             "+ ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1"]
    for number in range(2, 14):
        lines.append(f"XM{number} d{number} inp s{number} vss {NFET} L=1 W=2 nf=1 mult=1 m=1")
    lines.append(".ends")
    path = tmp_path / "drosa_core.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def fingers():
    """One extracted device for each schematic device, in Magic's flat net names."""
    devices = {"x0": (PFET, "ota_out", "inp", "vdd", "vdd")}
    for number in range(2, 14):
        devices[f"x{number - 1}"] = (NFET, f"x1_d{number}", "inp", f"x1_s{number}", "vss")
    return devices


def write_netlist(tmp_path, devices, extra=()):
    lines = [f".subckt {NFET} d g s b params: mult=1 l=1 w=1",
             f"m{NFET} d g s b nshort_model l={{l}} w={{w}}",
             f".ends {NFET}",
             f".subckt {PFET} d g s b params: mult=1 l=1 w=1",
             f"m{PFET} d g s b plowvt_model l={{l}} w={{w}}",
             f".ends {PFET}",
             ".subckt drosa_core vdd vss inp ota_out"]
    lines += [f"{name} {' '.join(nets)} {kind} 1 1 2 1" for name, (kind, *nets) in devices.items()]
    lines += list(extra)
    lines += ["c0 inp vss 1.2f", ".ends drosa_core",
              "vdd vdd 0 1.2",
              "xcore vdd 0 inp out drosa_core"]
    text = "\t* run at tt, 1.2 v, 27 c\n\n"
    text += "".join(f"{number:6d} : {line}\n" for number, line in enumerate(lines, start=2))
    (tmp_path / op_audit.NETLIST).write_text(text)


def show_dump(points, devices):
    text = f"m.xlatch.xm1.m{NFET}:\n    model              = xlatch.xm1:nshort_model.3\n"
    text += "        vds              0.01\n      vdsat              0.2\n"
    for name, (vds, vdsat) in points.items():
        text += f"m.xcore.{name}.m{devices[name][0]}:\n"
        text += f"    model              = xcore.{name}:model.1\n"
        text += f"        vds {vds:>21}\n      vdsat {vdsat:>19}\n"
    return text


def write_case(tmp_path, monkeypatch, changes=(), devices=None):
    """Every device at vds 0.5 V and vdsat 0.1 V, except changes of (input, name, vds, vdsat)."""
    devices = devices or fingers()
    write_netlist(tmp_path, devices)
    for index, name in enumerate(FILES):
        points = {device: (0.5, 0.1) for device in devices}
        for input_index, device, vds, vdsat in changes:
            if input_index == index:
                points[device] = (vds, vdsat)
        (tmp_path / name).write_text(show_dump(points, devices))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return ["--schematic", str(schematic(tmp_path))]


def figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


# KNOWN ANSWERS

def test_margin_known_answer():
    assert op_audit.margin(0.30, 0.12, 1) == pytest.approx(0.180)
    assert op_audit.margin(-0.30, 0.12, -1) == pytest.approx(0.180)


def test_main_prints_known_margins(tmp_path, monkeypatch, capsys):
    args = write_case(tmp_path, monkeypatch, [(1, "x0", 0.30, 0.12)])
    assert op_audit.main(args) == 0
    result = figures(capsys.readouterr().out)
    assert result["margin_xm1_mv"] == pytest.approx(180.0)
    assert result["margin_xm2_mv"] == pytest.approx(400.0)
    assert result["margin_mv"] == pytest.approx(180.0)
    assert result["margin_input_v"] == pytest.approx(0.6)
    assert len(result) == 15


@pytest.mark.parametrize("changes, expected, level", [
    ([(0, "x1", 0.25, 0.10), (2, "x6", 0.27, 0.10)], 150.0, 0.35),
    ([(0, "x1", 0.27, 0.10), (2, "x6", 0.25, 0.10)], 150.0, 0.85),
])
def test_worst_taken_in_both_orders(tmp_path, monkeypatch, capsys, changes, expected, level):
    args = write_case(tmp_path, monkeypatch, changes)
    assert op_audit.main(args) == 0
    result = figures(capsys.readouterr().out)
    assert result["margin_mv"] == pytest.approx(expected)
    assert result["margin_input_v"] == pytest.approx(level)
    assert sorted([result["margin_xm2_mv"], result["margin_xm7_mv"]]) == pytest.approx([150.0, 170.0])


# MATCHING

def test_swapped_drain_and_source_match(tmp_path, monkeypatch, capsys):
    devices = fingers()
    kind, drain, gate, source, bulk = devices["x2"]
    devices["x2"] = (kind, source, gate, drain, bulk)
    changes = [(index, "x2", -0.30, 0.12) for index in range(3)]
    args = write_case(tmp_path, monkeypatch, changes, devices)
    assert op_audit.main(args) == 0
    assert figures(capsys.readouterr().out)["margin_xm3_mv"] == pytest.approx(180.0)


def test_fingers_of_one_device_give_the_smallest(tmp_path, monkeypatch, capsys):
    devices = fingers()
    devices["x20"] = devices["x3"]
    args = write_case(tmp_path, monkeypatch, [(1, "x3", 0.40, 0.10), (1, "x20", 0.25, 0.10)], devices)
    assert op_audit.main(args) == 0
    assert figures(capsys.readouterr().out)["margin_xm4_mv"] == pytest.approx(150.0)


def test_gate_or_type_mismatch_does_not_match(tmp_path):
    schematic_devices = op_audit.schematic_devices(schematic(tmp_path))
    wanted = schematic_devices["x1.xm2"]
    assert wanted == op_audit.Device(NFET, "x1_d2", "inp", "x1_s2", "vss")
    assert op_audit.orientation(wanted._replace(gate="vss"), wanted) == 0
    assert op_audit.orientation(wanted._replace(kind=PFET), wanted) == 0
    assert op_audit.orientation(wanted._replace(drain=wanted.source, source=wanted.drain), wanted) == -1


# BAD INPUT

def test_missing_device_fails(tmp_path, monkeypatch, capsys):
    devices = fingers()
    del devices["x4"]
    args = write_case(tmp_path, monkeypatch, devices=devices)
    assert op_audit.main(args) == 1
    assert "x1.xm5: no simulated device" in capsys.readouterr().err


@pytest.mark.parametrize("name", FILES + [op_audit.NETLIST])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    args = write_case(tmp_path, monkeypatch)
    (tmp_path / name).unlink()
    assert op_audit.main(args) == 1
    assert "no such record" in capsys.readouterr().err


def test_missing_schematic_fails(tmp_path, monkeypatch, capsys):
    write_case(tmp_path, monkeypatch)
    assert op_audit.main(["--schematic", str(tmp_path / "none.spice")]) == 1
    assert "no such record" in capsys.readouterr().err


@pytest.mark.parametrize("line, message", [
    ("        vds   0.3 0.1\n", "unparsed line"),
    ("        vds   0.3x\n", "unreadable value"),
    ("Error: no such parameter\n", "unparsed line"),
])
def test_garbled_dump_fails(tmp_path, monkeypatch, capsys, line, message):
    args = write_case(tmp_path, monkeypatch)
    path = tmp_path / FILES[1]
    lines = path.read_text().splitlines(keepends=True)
    lines.insert(7, line)
    path.write_text("".join(lines))
    assert op_audit.main(args) == 1
    assert message in capsys.readouterr().err


def test_garbled_netlist_fails(tmp_path, monkeypatch, capsys):
    args = write_case(tmp_path, monkeypatch)
    with open(tmp_path / op_audit.NETLIST, "a") as file:
        file.write("x0 ota_out inp vdd vdd\n")
    assert op_audit.main(args) == 1
    assert "unparsed line" in capsys.readouterr().err


def test_device_twice_with_different_nets_fails(tmp_path, monkeypatch, capsys):
    args = write_case(tmp_path, monkeypatch)
    write_netlist(tmp_path, fingers(), extra=[f"x5 x1_d9 inp x1_s9 vss {NFET} 1 1 2 1"])
    assert op_audit.main(args) == 1
    assert "x5 appears twice with different nets" in capsys.readouterr().err


def test_device_without_operating_point_fails(tmp_path, monkeypatch, capsys):
    args = write_case(tmp_path, monkeypatch)
    path = tmp_path / FILES[2]
    text = path.read_text()
    start = text.index("m.xcore.x7.")
    path.write_text(text[:start] + text[text.index("m.xcore.x8.", start):])
    assert op_audit.main(args) == 1
    assert "x1.xm8: no operating point for x7" in capsys.readouterr().err


def test_vdsat_missing_fails(tmp_path, monkeypatch, capsys):
    args = write_case(tmp_path, monkeypatch)
    path = tmp_path / FILES[0]
    lines = path.read_text().splitlines(keepends=True)
    del lines[7]
    path.write_text("".join(lines))
    assert op_audit.main(args) == 1
    assert "lacks a finite vds or vdsat" in capsys.readouterr().err
