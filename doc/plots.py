#!/usr/bin/env python3
"""Datasheet plots, drawn from the waveforms of a signoff run."""
import sys
from pathlib import Path

import importlib.util

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("measure", ROOT / "benches" / "measure.py")
measure = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(measure)
columns = measure.read_columns


def loop_gain(spec, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for load in ("0.0001", "0.001", "0.01"):
        folder = spec / "loop_ac" / f"tt_chop_phase_0_esr_0.2_iload_{load}"
        freq, (real, imag) = columns(folder / "loop.txt", 2)
        loop = real + 1j * imag
        label = f"{float(load) * 1e3:g} mA"
        magnitude.semilogx(freq, 20 * np.log10(np.abs(loop)), label=label)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(loop))), label=label)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend()
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    figure.suptitle("Loop gain at tt, 200 mOhm ESR, extracted amplifier")
    figure.tight_layout()
    figure.savefig(out / "loop_gain.png", dpi=80)


def startup(spec, out):
    figure, axis = plt.subplots(figsize=(6, 3))
    for corner in ("tt", "ss_cold", "ff_hot"):
        time, (vout,) = columns(spec / "startup" / corner / "startup.txt", 1)
        axis.plot(time * 1e6, vout, label=corner)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.legend()
    axis.set_title("Start-up from a 10 us VIN ramp at 1 mA, extracted amplifier")
    figure.tight_layout()
    figure.savefig(out / "startup.png", dpi=80)


def dropout(spec, out):
    figure, axis = plt.subplots(figsize=(6, 3))
    for corner in ("tt", "ss_cold", "ff_hot"):
        folder = spec / "dropout" / f"{corner}_temp_-40"
        vin, (vout, _, _) = columns(folder / "dropout.txt", 3)
        line, = axis.plot(vin, vout, label=f"{corner}, static")
        time, (ramp_vin, ramp_vout) = columns(folder / "chopped.txt", 2)
        ramp_vin, ramp_vout = measure.period_means(time, [ramp_vin, ramp_vout], 100e-9)
        axis.plot(ramp_vin, ramp_vout, linestyle="--", color=line.get_color(), label=f"{corner}, chopping")
    axis.set_xlim(1.25, 1.6)
    axis.set_ylim(1.1, 1.21)
    axis.set_xlabel("VIN (V)")
    axis.set_ylabel("VOUT (V)")
    axis.legend(fontsize=7)
    axis.set_title("VOUT against VIN at 10 mA and -40 C, extracted amplifier")
    figure.tight_layout()
    figure.savefig(out / "dropout.png", dpi=80)


def load_step(spec, out):
    figure, axis = plt.subplots(figsize=(6, 3))
    time, (vout,) = columns(spec / "load_step" / "tt" / "load_step.txt", 1)
    axis.plot(time * 1e6, (vout - 1.2) * 1e3)
    axis.set_xlim(3, 12)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT - 1.2 V (mV)")
    axis.set_title("0.1 to 10 mA load step at 5 us, 1 us edge, tt, extracted amplifier")
    figure.tight_layout()
    figure.savefig(out / "load_step.png", dpi=80)


PLOTS = {"loop_gain": loop_gain, "startup": startup, "dropout": dropout, "load_step": load_step}


def main(argv):
    spec = Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/lonchop/spec"
    names = argv[2:] or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        print(f"unknown plots: {' '.join(unknown)}; choose from {' '.join(PLOTS)}", file=sys.stderr)
        return 2
    print(f"drawing from {spec}")
    for name in names:
        PLOTS[name](spec, ROOT / "doc")
        print(f"wrote doc/{name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
