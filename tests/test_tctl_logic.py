"""Routed controller as logic for d_cosim."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CDL = (CASES / "tctl_outputs.cdl").read_text()
MASTERS = (CASES / "masters_small.cdl").read_text()
CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"

sys.path.insert(0, str(ROOT / "flow"))
import tctl_logic  # noqa: E402


def test_output_cells_known_answer():
    cells = tctl_logic.output_cells(CDL, MASTERS)

    # Check each command's driving buffer and the net into it, across a continuation line
    assert {port: (cell[0], cell[3]) for port, cell in cells.items()} == {
        "mux_en": ("Xoutput1", "count_q[1]"),
        "sel[1]": ("Xoutput2", "net_s1"),
        "sel[0]": ("Xoutput3", "net_s0"),
        "chop_dis": ("Xoutput4", "count_q[1]"),
    }


def test_spice_copies_the_output_cells_on_vin():
    text = tctl_logic.spice(tctl_logic.output_cells(CDL, MASTERS), "$ROOT/x.vvp")
    assert ".subckt lonchop_tctl_logic VIN VSS RST_N TSCK TSDI MUX_EN SEL1 SEL0 CHOP_DIS UNKNOWN params: level=1.8" in text
    assert "Xoutput2 drive_sel1 VSS VSS VIN VIN SEL1 sky130_fd_sc_hd__buf_1" in text
    assert "Xoutput3 drive_sel0 VSS VSS VIN VIN SEL0 sky130_fd_sc_hd__buf_1" in text
    assert 'sim_args=["$ROOT/x.vvp"]' in text
    assert "in_low={level/2} in_high={level/2}" in text


def test_wrapper_escapes_bus_bits():
    text = tctl_logic.wrapper(tctl_logic.output_cells(CDL, MASTERS))
    assert "wire [3:0] drive = {dut.\\count_q[1] , dut.net_s1, dut.net_s0, dut.\\count_q[1] };" in text


@pytest.mark.parametrize("old, new, message", [
    ("VDD sel[1] sky130_fd_sc_hd__buf_1", "VDD sel[1] sky130_fd_sc_hd__nand2_1", "6 nets for the 7 pins"),
    ("Xoutput2 net_s1 VSS VSS VDD VDD sel[1] sky130_fd_sc_hd__buf_1",
     "Xoutput2 net_s1 tsdi VSS VSS VDD VDD sel[1] sky130_fd_sc_hd__nand2_1", "is not a buffer"),
    ("VDD VDD sel[0] sky130_fd_sc_hd__buf_1", "VDD VDD net_s9 sky130_fd_sc_hd__buf_1", "sel\\[0\\] has 0 driving cells"),
    ("Xu_inv net_s0 VSS VSS VDD VDD net_s1", "Xu_inv net_s0 VSS VSS VDD VDD mux_en", "mux_en has 2 driving cells"),
    ("sky130_fd_sc_hd__buf_1\nXoutput3", "sky130_fd_sc_hd__buf_9\nXoutput3", "master sky130_fd_sc_hd__buf_9 not found"),
])
def test_bad_netlists_fail(old, new, message):
    assert old in CDL
    with pytest.raises(tctl_logic.NetlistError, match=message):
        tctl_logic.output_cells(CDL.replace(old, new), MASTERS)


def test_missing_file_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "flow" / "tctl_logic.py"), str(tmp_path / "none.cdl"),
         "--masters", str(CASES / "masters_small.cdl"), "--vvp", "x.vvp",
         "--verilog", str(tmp_path / "out.v"), "--spice", str(tmp_path / "out.sp")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "tctl_logic" in result.stderr
    assert not (tmp_path / "out.v").exists()


def test_unknown_flag_is_sticky(tmp_path):
    # Compile the wrapper with the kit's cell models, as the flow does
    wrapper = tmp_path / "wrapper.v"
    wrapper.write_text(tctl_logic.wrapper(tctl_logic.output_cells(CDL, MASTERS)))
    program = tmp_path / "tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "tctl_logic_tb", "-o", str(program),
         str(CASES / "tctl_logic_tb.v"), str(wrapper), str(CASES / "tctl_outputs.v"),
         str(CELLS / "primitives.v"), str(CELLS / "sky130_fd_sc_hd.v")],
        check=True)
    output = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True).stdout
    lines = dict(line.split(": ", 1) for line in output.splitlines() if line.split(":")[0] in ("reset", "clocked", "unknown", "cleared"))

    # Commands MUX_EN SEL1 SEL0 CHOP_DIS, then the flag
    assert lines == {"reset": "00100", "clocked": "11010", "unknown": "1xx11", "cleared": "10111"}
