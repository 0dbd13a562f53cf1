"""Tests of the generator of the ATEST leakage reference."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("detach_mux", ROOT / "benches" / "detach_mux.py")
detach_mux = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(detach_mux)

CORE = """* core
.subckt lonchop_core VIN VSS VOUT FB
XDIV VOUT FB VSS lonchop_div
XMUX VIN VSS VOUT FB PG BT lonchop_mux
.ends lonchop_core
"""


def test_committed_reference_is_current():
    assert detach_mux.TARGET.read_text() == detach_mux.detach(detach_mux.SOURCE.read_text())


def test_only_the_mux_pins_move():
    lines = detach_mux.detach(CORE).splitlines()
    assert ".subckt lonchop_core_detached VIN VSS VOUT FB" in lines
    assert "XDIV VOUT FB VSS lonchop_div" in lines
    assert "XMUX VIN VSS MUX_VOUT_DETACHED MUX_FB_DETACHED PG BT lonchop_mux" in lines
    assert lines[-1] == ".ends lonchop_core_detached"


@pytest.mark.parametrize("text", [
    CORE.replace("XMUX VIN VSS VOUT FB", "XMUX VIN VSS FB VOUT"),
    CORE.replace("XMUX VIN VSS VOUT FB PG BT lonchop_mux\n", ""),
    CORE + "XMUX2 VIN VSS VOUT FB PG BT lonchop_mux\n",
    "",
])
def test_refuses_a_core_it_cannot_read(text):
    with pytest.raises(detach_mux.DetachError):
        detach_mux.detach(text)
