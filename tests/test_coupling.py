# ------------------------------------------------------------------------------
# test_coupling.py: capacitance between two extracted nets
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# tools/ is not a package
spec = importlib.util.spec_from_file_location("coupling", ROOT / "tools" / "coupling.py")
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)

NETLIST = """* extracted
.subckt ota vdd vss inp inn out
X0 tail inn loadn tail sg13_hv_pmos w=25u l=2u
Cw0 out inn 1.5e-15
Cw1 inn out 2.5f
Cw2 out vss 30f
Cw3 inn
+ tail 1e-13
.ends ota
"""


def test_sums_both_orders(tmp_path, capsys):
    path = tmp_path / "ota.spice"
    path.write_text(NETLIST)
    assert coupling.main([str(path), "out", "inn", "--max-ff", "5"]) == 0
    assert "coupling_ff = 4" in capsys.readouterr().out
    assert coupling.main([str(path), "inn", "out"]) == 0
    assert "coupling_ff = 4" in capsys.readouterr().out


def test_continuation_and_unit(tmp_path):
    total, found = coupling.coupling(NETLIST, "inn", "tail")
    assert found and total == pytest.approx(1e-13, rel=1e-9, abs=0)


def test_bound_fails_above(tmp_path, capsys):
    path = tmp_path / "ota.spice"
    path.write_text(NETLIST)
    assert coupling.main([str(path), "out", "inn", "--max-ff", "3.9"]) == 1


def test_no_capacitor_between_is_none_extracted(tmp_path, capsys):
    path = tmp_path / "ota.spice"
    path.write_text(NETLIST)
    assert coupling.main([str(path), "vdd", "inp", "--max-ff", "5"]) == 0
    out = capsys.readouterr().out
    assert "coupling: none extracted between vdd and inp" in out
    assert "coupling_ff" not in out


def test_netlist_without_capacitors_fails(tmp_path, capsys):
    path = tmp_path / "ota.spice"
    path.write_text("\n".join(line for line in NETLIST.splitlines() if not line.startswith(("C", "+"))) + "\n")
    assert coupling.main([str(path), "out", "inn", "--max-ff", "5"]) == 2
    captured = capsys.readouterr()
    assert "no capacitor" in captured.err
    assert "coupling_ff" not in captured.out


@pytest.mark.parametrize("text", [NETLIST.replace("2.5f", "lots"), NETLIST.replace("Cw1 inn out 2.5f", "Cw1 inn out")])
def test_garbled_fails(tmp_path, text):
    path = tmp_path / "ota.spice"
    path.write_text(text)
    assert coupling.main([str(path), "out", "inn"]) == 2


def test_missing_file_and_net_fail(tmp_path):
    assert coupling.main([str(tmp_path / "none.spice"), "out", "inn"]) == 2
    path = tmp_path / "ota.spice"
    path.write_text(NETLIST)
    assert coupling.main([str(path), "out", "absent"]) == 2
