"""Routed controller CDL to ngspice."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "tctl_small.cdl"

sys.path.insert(0, str(ROOT / "flow"))
import cdl_spice  # noqa: E402


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_known_answer():
    text, count = cdl_spice.convert(CASE.read_text())
    lines = instances(text)

    # Check the port order that lonchop.sp instantiates
    assert ".subckt lonchop_tctl VIN VSS RST_N TSCK TSDI MUX_EN SEL1 SEL0 CHOP_DIS\n" in text
    assert text.rstrip().endswith(".ends lonchop_tctl")
    assert count == 5

    # Check supplies, bus bits and the joined continuation line
    assert lines["Xcount_q_1__DFF_PN0_"] == (
        "Xcount_q_1__DFF_PN0_ TSCK count_q_0 RST_N VSS VSS VIN VIN count_q_1 sky130_fd_sc_hd__dfrtp_1")
    assert lines["Xu_nand"] == "Xu_nand TSDI count_q_1 VSS VSS VIN VIN SEL0 sky130_fd_sc_hd__nand2_1"
    assert lines["Xu_inv"] == "Xu_inv SEL0 VSS VSS VIN VIN SEL1 sky130_fd_sc_hd__inv_1"
    assert lines["XTAP_0"] == "XTAP_0 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1"


def test_missing_port_fails():
    text = CASE.read_text().replace("+ tsdi VSS VDD", "+ tsdi VSS")
    with pytest.raises(cdl_spice.NetlistError, match="ports"):
        cdl_spice.convert(text)


def test_garbled_line_fails():
    text = CASE.read_text().replace("XTAP_0", "MTAP_0")
    with pytest.raises(cdl_spice.NetlistError, match="unexpected line"):
        cdl_spice.convert(text)


def test_names_that_merge_fail():
    text = CASE.read_text().replace("Xu_buf mux_en", "Xu_buf count_q_1")
    with pytest.raises(cdl_spice.NetlistError, match="same ngspice form"):
        cdl_spice.convert(text)


def test_missing_file_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "flow" / "cdl_spice.py"), str(tmp_path / "none.cdl"), "-o", str(tmp_path / "out.sp")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "cdl_spice" in result.stderr
