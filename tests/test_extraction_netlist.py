"""Known-answer cases for the rewrite of Magic's extracted netlists."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import extraction_netlist  # noqa: E402

SCRIPT = os.path.join(ROOT, "layout", "extraction_netlist.py")


def test_fingers_fold_into_width():
    line = "X0 TAIL OUTN OUTP VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.5 ps=4 w=5 l=0.15 M=80"
    folded = extraction_netlist.fold_fingers(line).split()
    values = dict(word.split("=") for word in folded if "=" in word)
    assert float(values["w"]) == pytest.approx(400)
    assert float(values["ad"]) == pytest.approx(66)
    assert float(values["as"]) == pytest.approx(40)
    assert float(values["pd"]) == pytest.approx(426.4)
    assert float(values["ps"]) == pytest.approx(320)
    assert values["nf"] == "80"
    assert float(values["l"]) == pytest.approx(0.15)
    assert "M" not in values and "m" not in values
    assert folded[:6] == ["X0", "TAIL", "OUTN", "OUTP", "VSS", "sky130_fd_pr__nfet_01v8"]


def test_single_devices_and_capacitors_stay():
    lone = "X11 A IDAC B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5"
    assert extraction_netlist.fold_fingers(lone) == lone
    mim = "X3 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 l=20.9 w=21.5"
    assert extraction_netlist.fold_fingers(mim) == mim
    assert extraction_netlist.fold_fingers("C5 OUTP VSS 1.2f") == "C5 OUTP VSS 1.2f"


def test_garbled_multiplier_fails():
    with pytest.raises(SystemExit):
        extraction_netlist.fold_fingers("X1 A B C D sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=1 M=two")
    with pytest.raises(SystemExit):
        extraction_netlist.fold_fingers("X1 A B C D sky130_fd_pr__pfet_01v8 pd=1 as=1 ps=1 w=2 l=1 M=4")


def write(path, text):
    path.write_text(text)
    return str(path)


def test_ports_take_the_schematic_order(tmp_path):
    extracted = write(tmp_path / "ext.spice", ".subckt pufra_sro VSS TAIL\n+ OUTN OUTP\nC0 OUTP VSS 1f\n.ends\n")
    schematic = write(tmp_path / "sch.spice", ".subckt pufra_sro OUTP OUTN TAIL VSS\n.ends\n")
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, SCRIPT, "pufra_sro", extracted, schematic, str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert output.read_text().splitlines()[0] == ".subckt pufra_sro OUTP OUTN TAIL VSS"


def test_missing_port_and_missing_file_fail(tmp_path):
    extracted = write(tmp_path / "ext.spice", ".subckt pufra_sro OUTP OUTN VSS\n.ends\n")
    schematic = write(tmp_path / "sch.spice", ".subckt pufra_sro OUTP OUTN TAIL VSS\n.ends\n")
    run = [sys.executable, SCRIPT, "pufra_sro", extracted, schematic, str(tmp_path / "out.spice")]
    assert subprocess.run(run, capture_output=True, text=True).returncode != 0
    run[3] = str(tmp_path / "absent.spice")
    assert subprocess.run(run, capture_output=True, text=True).returncode != 0
