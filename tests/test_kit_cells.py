"""Kit cell collection tests"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kit_cells"
KIT = CASES / "kit.spice"
USER = CASES / "user.spice"

specification = importlib.util.spec_from_file_location("kit_cells", ROOT / "layout" / "kit_cells.py")
kit_cells = importlib.util.module_from_spec(specification)
specification.loader.exec_module(kit_cells)


def extracted(tmp_path, *names):
    """A folder holding the named extracted test cells."""
    folder = tmp_path / "kit"
    folder.mkdir()
    for name in names:
        shutil.copy(CASES / f"sky130_fd_sc_hd__{name}.spice", folder)
    return folder


def test_ports_take_the_kits_order(tmp_path):
    text, names = kit_cells.collect(KIT.read_text(), extracted(tmp_path, "inv_1", "buf_1"), [USER])
    print(text)
    assert names == ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"]
    assert ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y" in text.splitlines()
    assert "C2 A VNB 0.13301f" in text.splitlines()


def test_junctions_kept_and_zero_capacitors_dropped(tmp_path):
    text, _ = kit_cells.collect(KIT.read_text(), extracted(tmp_path, "inv_1", "buf_1"), [USER])
    inverter = kit_cells.subcircuits(text)["sky130_fd_sc_hd__inv_1"][1]
    assert any("ad=0.26" in line and "ps=2.52" in line for line in inverter)
    assert not any(line.startswith("C1 ") for line in inverter)


def test_other_width_fails(tmp_path):
    folder = extracted(tmp_path, "inv_1", "buf_1")
    cell = folder / "sky130_fd_sc_hd__buf_1.spice"
    cell.write_text(cell.read_text().replace("w=0.79", "w=1.58"))
    with pytest.raises(kit_cells.NetlistError, match="buf_1"):
        kit_cells.collect(KIT.read_text(), folder, [USER])


def test_other_ports_fail(tmp_path):
    folder = extracted(tmp_path, "inv_1", "buf_1")
    cell = folder / "sky130_fd_sc_hd__inv_1.spice"
    cell.write_text(cell.read_text().replace("VPB VNB", "VPB VSUBS"))
    with pytest.raises(kit_cells.NetlistError, match="ports"):
        kit_cells.collect(KIT.read_text(), folder, [USER])


def test_used_cell_not_extracted_fails(tmp_path):
    with pytest.raises(kit_cells.NetlistError, match="buf_1"):
        kit_cells.collect(KIT.read_text(), extracted(tmp_path, "inv_1"), [USER])


def test_empty_folder_fails(tmp_path):
    with pytest.raises(kit_cells.NetlistError, match="no extracted"):
        kit_cells.collect(KIT.read_text(), extracted(tmp_path), [])


def test_main_writes_nothing_on_failure(tmp_path):
    target = tmp_path / "kit_cells.spice"
    code = kit_cells.main([str(KIT), str(extracted(tmp_path, "inv_1")), str(target), str(USER)])
    assert code == 1
    assert not target.exists()


def test_main_writes_the_netlist(tmp_path):
    target = tmp_path / "kit_cells.spice"
    code = kit_cells.main([str(KIT), str(extracted(tmp_path, "inv_1", "buf_1")), str(target), str(USER)])
    assert code == 0
    assert target.read_text().startswith("* Kit cells extracted from their layouts")
