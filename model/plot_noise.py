# Lonchop output noise plot
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print(f"usage: {argv[0]} RUN_FOLDER OUTPUT.png (RUN_FOLDER holds spec/noise_model/tt/noise_spectrum.csv)",
              file=sys.stderr)
        return 2
    source = Path(argv[1])
    if source.is_dir():
        source = source / "spec" / "noise_model" / "tt" / "noise_spectrum.csv"
    print(f"plot_noise: reading {source}")
    with open(source, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        print(f"plot_noise: {source} is empty", file=sys.stderr)
        return 1
    frequency = [float(row["frequency_hz"]) for row in rows]

    # draw the densities in nV/rtHz
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=90)
    for column, label in (("total_v_rthz", "all devices"),
                          ("estimate_v_rthz", "input pair flicker removed (estimate)"),
                          ("divider_v_rthz", "divider")):
        axes.loglog(frequency, [1e9 * float(row[column]) for row in rows], label=label)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("VOUT noise (nV/rtHz)")
    axes.set_title("Output noise at 10 mA, tt, chopper static (.noise estimate)", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"plot_noise: wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
