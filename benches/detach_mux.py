#!/usr/bin/env python3
"""Write the regulator core with the test mux's VOUT and FB pins detached, for the ATEST leakage reference."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "spice" / "lonchop_core.sp"
TARGET = ROOT / "benches" / "core_detached.inc"


class DetachError(Exception):
    pass


def detach(text):
    """The core's text with the subcircuit renamed and the mux's VOUT and FB pins on nets of their own."""
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt lonchop_core ")]
    muxes = [k for k, line in enumerate(lines) if line.split()[-1:] == ["lonchop_mux"]]
    if len(heads) != 1 or len(muxes) != 1:
        raise DetachError(f"expected one lonchop_core and one lonchop_mux instance, found {len(heads)} and {len(muxes)}")
    words = lines[muxes[0]].split()
    if words[3:5] != ["VOUT", "FB"]:
        raise DetachError(f"the mux instance does not take VOUT and FB as its third and fourth pins: {lines[muxes[0]]}")
    words[3:5] = ["MUX_VOUT_DETACHED", "MUX_FB_DETACHED"]
    lines[muxes[0]] = " ".join(words)
    lines[heads[0]] = lines[heads[0]].replace("lonchop_core", "lonchop_core_detached", 1)
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends lonchop_core")]
    if len(ends) != 1:
        raise DetachError("expected one .ends lonchop_core")
    lines[ends[0]] = ".ends lonchop_core_detached"
    body = [line for line in lines[heads[0]:ends[0] + 1]]
    header = [
        "* Lonchop core with the test mux detached from VOUT and FB",
        "* Generated from spice/lonchop_core.sp by benches/detach_mux.py; do not edit.",
    ]
    return "\n".join(header + body) + "\n"


def main():
    print(f"detaching the mux in {SOURCE.name}")
    try:
        TARGET.write_text(detach(SOURCE.read_text()))
    except DetachError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {TARGET.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
