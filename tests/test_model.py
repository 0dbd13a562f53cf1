# Lonchop model tests
import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bench, equations, spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
DRIVER_NAMES = ["vr_v", "rep_v", "fb_v", "vout_v", "eo_1ma_v", "pg_1ma_v", "driver_gain"]


def driver(ratio=2.01, eo_1ma=1.015):
    return equations.Driver(divider_ratio=ratio, vr=1.0, replica=0.70, eo_1ma=eo_1ma, pg_1ma=0.72, gain=2.0)


# Error terms

def test_phase_error_known_answer():
    terms = equations.phase_error(driver(), equations.Amplifier(offset=1e-3, gain=50.0))
    assert terms["divider"] == pytest.approx(6.0, rel=1e-9)
    assert terms["offset"] == pytest.approx(2.01, rel=1e-9)
    assert terms["replica"] == pytest.approx(2.01 * 0.01 / 50 * 1e3, rel=1e-9)
    assert terms["driver"] == pytest.approx(2.01 * 0.005 / 50 * 1e3, rel=1e-9)
    assert terms["finite_gain"] == pytest.approx(0.603, rel=1e-9)
    assert terms["error"] == pytest.approx(8.613, rel=1e-9)


def test_phase_error_signs():
    terms = equations.phase_error(driver(ratio=1.99, eo_1ma=0.99), equations.Amplifier(offset=-1e-3, gain=50.0))
    assert terms["divider"] == pytest.approx(-6.0, rel=1e-9)
    assert terms["offset"] == pytest.approx(-1.99, rel=1e-9)
    assert terms["finite_gain"] == pytest.approx(1.99 * -0.01 / 50 * 1e3, rel=1e-9)


def test_phase_error_rejects_bad_gain():
    with pytest.raises(ValueError):
        equations.phase_error(driver(), equations.Amplifier(offset=0.0, gain=-50.0))


def test_static_error_is_the_mean_of_the_phases():
    phases = [equations.Amplifier(offset=1e-3, gain=50.0), equations.Amplifier(offset=-3e-3, gain=100.0)]
    terms = equations.static_error(driver(ratio=2.0), phases)
    assert terms["offset"] == pytest.approx(2.0 * (1e-3 - 3e-3) / 2 * 1e3, rel=1e-9)
    assert terms["finite_gain"] == pytest.approx((2.0 * 0.015 / 50 + 2.0 * 0.015 / 100) / 2 * 1e3, rel=1e-9)
    with pytest.raises(ValueError):
        equations.static_error(driver(), phases[:1])


def test_divider_ratio():
    assert equations.divider_ratio(1.2, 0.6) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        equations.divider_ratio(1.2, 0.0)


# Worst, largest and spread

@pytest.mark.parametrize("errors", [[1.0, -3.0, 2.0], [2.0, -3.0, 1.0]])
def test_worst_error_in_both_orders(errors):
    assert equations.worst_error(errors, -0.5) == pytest.approx(3.5)
    assert equations.worst_error(errors, 0.5) == pytest.approx(3.5)


def test_worst_error_needs_samples():
    with pytest.raises(ValueError):
        equations.worst_error([], 0.1)


@pytest.mark.parametrize("items", [[("a", 1.0), ("b", 5.0), ("c", 3.0)], [("c", 3.0), ("b", 5.0), ("a", 1.0)]])
def test_largest_in_both_orders(items):
    assert equations.largest(dict(items), 2) == [("b", 5.0), ("c", 3.0)]


def test_spread():
    assert equations.spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944, rel=1e-6)
    with pytest.raises(ValueError):
        equations.spread([1.0])


# Noise arithmetic

def log_grid(points_per_decade=20):
    return np.logspace(1, 5, 4 * points_per_decade + 1)


def test_white_noise_known_answer():
    frequency = log_grid()
    rms = equations.integrate_noise(frequency, np.full_like(frequency, 10e-9))
    assert rms == pytest.approx(10e-9 * math.sqrt(100e3 - 10), rel=2e-3)


def test_flicker_noise_known_answer():
    frequency = log_grid()
    rms = equations.integrate_noise(frequency, np.sqrt(1e-12 / frequency))
    assert rms == pytest.approx(math.sqrt(1e-12 * math.log(1e4)), rel=1e-9)


def test_noise_band_must_be_covered():
    frequency = np.logspace(2, 5, 61)
    with pytest.raises(ValueError):
        equations.integrate_noise(frequency, np.ones_like(frequency))


def test_noise_rejects_nan():
    frequency = log_grid()
    density = np.full_like(frequency, 1e-8)
    density[3] = np.nan
    with pytest.raises(ValueError):
        equations.integrate_noise(frequency, density)


def test_remove_flicker_in_power():
    assert equations.remove_flicker(np.array([5.0]), [np.array([3.0])]) == pytest.approx([4.0])
    assert equations.remove_flicker(np.array([13.0]), [np.array([3.0]), np.array([4.0])]) == pytest.approx([12.0])
    with pytest.raises(ValueError):
        equations.remove_flicker(np.array([3.0]), [np.array([5.0])])


# Simulation output

def test_parse_good_output():
    figures = spice.parse_figures((CASES / "driver_good.log").read_text(), DRIVER_NAMES)
    assert figures["eo_1ma_v"] == pytest.approx(1.1464)
    assert figures["driver_gain"] == pytest.approx(1.998)


def test_parse_missing_output_fails():
    with pytest.raises(spice.SimulationError, match="pg_1ma_v"):
        spice.parse_figures((CASES / "driver_missing.log").read_text(), DRIVER_NAMES)


def test_parse_garbled_output_fails():
    with pytest.raises(spice.SimulationError):
        spice.parse_figures((CASES / "driver_garbled.log").read_text(), DRIVER_NAMES)


def test_failed_measure_fails():
    with pytest.raises(spice.SimulationError, match="fb_balance"):
        spice.check_log((CASES / "measure_failed.log").read_text(), "case")


def test_clean_log_passes():
    spice.check_log((CASES / "noise_good.log").read_text(), "case")
    spice.check_log((CASES / "driver_good.log").read_text(), "case")


def test_pair_devices():
    netlist = (CASES / "ea_netlist.spice").read_text()
    assert sorted(bench.pair_devices(netlist)) == ["x0", "x19", "x4"]


def test_device_names():
    assert bench.device_of("onoise.m.xdut.xea.x2.msky130_fd_pr__nfet_01v8") == "m.xdut.xea.x2"
    assert bench.device_of("onoise_r.xdut.xdiv.xru1.rbody") == "r.xdut.xdiv.xru1.rbody"
    assert bench.NOISE_PARTS.search("onoise.m.xdut.xea.x2.msky130_fd_pr__nfet_01v8.1overf")
    assert bench.NOISE_PARTS.search("onoise_r.xdut.xdiv.xru1.rbody_thermal")
    assert not bench.NOISE_PARTS.search("onoise_r.xdut.xdiv.xru1.rbody")


# Decks

def test_mismatch_header():
    text = spice.mismatch_header((CASES / "header.spice").read_text(), 103)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=103 reltol=1e-4" in text
    with pytest.raises(spice.SimulationError):
        spice.mismatch_header("* no parameters\n", 1)


def test_flatten_drops_provided_cells_and_the_library():
    lines = spice.flatten(CASES / "flatten" / "deck.sp", {"leaf"})
    text = "\n".join(lines)
    assert ".subckt top a b" in text
    assert ".subckt leaf" not in text
    assert ".lib" not in text
    assert "V1 a 0 1" in text


def test_flatten_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.sp\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.flatten(deck, set())


def write_raw(path, names, table, truncate=0):
    header = ["Title: case", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = b"".join(struct.pack("<" + "d" * len(row), *row) for row in table)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - truncate])


def test_read_raw(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, ["frequency", "onoise_spectrum"], [[10.0, 1e-6], [100.0, 2e-7]])
    vectors = spice.read_raw(path)
    assert vectors["frequency"] == pytest.approx([10.0, 100.0])
    assert vectors["onoise_spectrum"] == pytest.approx([1e-6, 2e-7])


def test_read_truncated_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, ["frequency", "onoise_spectrum"], [[10.0, 1e-6], [100.0, 2e-7]], truncate=8)
    with pytest.raises(spice.SimulationError):
        spice.read_raw(path)


def test_header_parameters_replace_the_deck_values():
    names = spice.header_parameters((CASES / "header.spice").read_text())
    assert "vdd" in names
    lines = spice.drop_parameters([".param vdd=1.8 chop_phase=0", ".param vdd=1.8", ".param ramp=1u clk_level={vdd}"],
                                  names)
    assert lines == [".param chop_phase=0", ".param ramp=1u clk_level={vdd}"]


def test_load_resistor_chain():
    resistors = bench.amplifier_resistors((CASES / "ea_netlist.spice").read_text())
    assert bench.resistor_chain(resistors, "eo", "vr") == ["x34", "x53", "x105"]
    assert bench.resistor_chain(resistors, "vr", "eo") == ["x105", "x53", "x34"]
    with pytest.raises(spice.SimulationError):
        bench.resistor_chain(resistors, "eo", "vin")
