# ------------------------------------------------------------------------------
# test_pins.py: committed pin includes match their generator
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# tools/ is not a package
spec = importlib.util.spec_from_file_location("pins", ROOT / "tools" / "pins.py")
pins = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pins)


@pytest.mark.parametrize("name, outer, inner, element", pins.FILES)
def test_include_is_current(name, outer, inner, element):
    text = pins.NETWORK.read_text()
    expected = pins.render(name, pins.stack_nodes(text), pins.stack_gates(text), outer, inner, element)
    assert (ROOT / "benches" / name).read_text() == expected, f"run make pins: benches/{name} is stale"


def test_every_stack_node_is_pinned():
    nodes = pins.stack_nodes(pins.NETWORK.read_text())
    # eight pairs a stack: summing node, 7 junctions, 8 wells
    assert {prefix: len(found) for prefix, found in nodes.items()} == {"xprn": 16, "xprp": 16}


def test_missing_stack_is_an_error():
    with pytest.raises(SystemExit, match="no stack xprn"):
        pins.stack_nodes("* no stacks here\n")


def test_leakage_include_is_current():
    text = pins.NETWORK.read_text()
    expected = pins.render_leakage(pins.stack_nodes(text), pins.stack_devices(text), pins.LEAKAGE_INNER)
    assert (ROOT / "benches" / "leakage_op.inc").read_text() == expected, "run make pins: leakage_op.inc is stale"


def test_every_gate_has_a_guess():
    gates = pins.stack_gates(pins.NETWORK.read_text())
    # eight pairs a stack and the replica
    assert len(gates) == 17 and "repg" in gates
