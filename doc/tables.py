#!/usr/bin/env python3
"""Datasheet tables"""
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
CROSSINGS = ["ss_hot", "ff_cold", "ff_hot_low", "ff_hot_res_high", "ss_cold_res_low"]
LOOP_ROWS = ["phase_margin", "unity_gain", "amplifier_pole", "driver_pole"]
BEGIN = "<!-- tables begin -->"
END = "<!-- tables end -->"

# benches whose figures come from the model, from a block alone, or from the controller
MODEL_BENCHES = {"model", "noise_model"}
BLOCK_BENCHES = {"buffer_dc", "buffer_ac", "tbuf_ac", "clkgen", "ea_gain", "reff_block"}
LOGIC_BENCHES = {"controller_sim", "controller_reset", "controller_flow", "tctl_forms"}


class TableError(Exception):
    pass


def load_rows(configs):
    """Every [[spec]] row of the configurations and the files they include, by name."""
    rows = {}
    for config in configs:
        for path in (*include_chain(config), config):
            for spec in tomllib.loads(path.read_text()).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def include_chain(config):
    included = tomllib.loads(config.read_text()).get("include")
    if not included:
        return []
    paths = [included] if isinstance(included, str) else included
    return [ROOT / p for p in paths]


def read_values(path):
    """(row, corner, value, unit) for every figure of a run's spec/values.csv."""
    if not path.is_file():
        raise TableError(f"no values file: {path}")
    values = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values file")
        for record in reader:
            corner = re.split(r"[ ,]", record["where"].strip(), maxsplit=1)[0]
            try:
                value = float(record["value"])
            except ValueError as error:
                raise TableError(f"{path}: row {record['row']} has no number: {record['value']!r}") from error
            values.append((record["row"], corner, value, record["unit"]))
    return values


def worst(spec, found):
    """The worst of the values by the row's limit: the largest under a max, the smallest above a min."""
    if "min" in spec and "max" not in spec:
        return min(found)
    return max(found)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = " and ".join(parts) or "no limit"
    return text + (", stretch" if spec.get("stretch") else "")


def source(figure):
    bench = figure.split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    if bench in LOGIC_BENCHES:
        return "logic"
    if bench in BLOCK_BENCHES:
        return "block"
    return "regulator"


def table(rows, values, kind, corners=CORNERS, names=None):
    """A markdown table of the worst figure of each row of one kind at each corner."""
    by_row = {}
    for name, corner, value, unit in values:
        by_row.setdefault(name, {}).setdefault(corner, []).append(value)
    lines = ["| Row | Condition | " + " | ".join(corners) + " | Unit | Limit |", "|---|---|" + "---|" * (len(corners) + 2)]
    for name, spec in rows.items():
        if source(spec["figure"]) != kind or name not in by_row or (names and name not in names):
            continue
        cells = []
        for corner in corners:
            found = by_row[name].get(corner)
            cells.append(f"{worst(spec, found):.4g}" if found else "")
        about = spec.get("about", "").replace("|", "\\|")
        lines.append(f"| {name} | {about} | " + " | ".join(cells) + f" | {spec.get('unit', '')} | {limit_text(spec)} |")
    return "\n".join(lines)


def render(rows, values, run):
    sections = [
        ("Whole regulator, transistors", "regulator", CORNERS, None,
         "The error amplifier is simulated from its extracted layout and every other block from its schematic. The benches of the unchopped spread, the mux selection and the ATEST reading run the test controller as logic through d_cosim, and the power-up bench of the test pins runs it in transistors."),
        ("Loop at the corners and crossings", "regulator", CORNERS + CROSSINGS, LOOP_ROWS,
         "The loop rows of `lonchop` at its three corners and of `lonchop_loop` at the five crossings, each the worst over 0.1, 1 and 10 mA, 20 and 200 mOhm and both static chopper phases, with the error amplifier extracted."),
        ("Blocks alone", "block", CORNERS, None,
         "Buffers and clock generator from their schematics, the error amplifier's gain from its extracted layout."),
        ("Model", "model", CORNERS, None, "The Python model, from block simulations at each corner. The noise figure is an estimate."),
        ("Test controller", "logic", CORNERS, None, "RTL and routed gate netlist in Icarus, OpenSTA on the routed block, and the routed netlist in ngspice, in transistors from the kit's cell SPICE against its logic form through d_cosim, at one corner."),
    ]
    text = [BEGIN, f"Generated by `doc/tables.py` from {run}. Each cell is the worst figure of the row at that corner.", ""]
    for title, kind, corners, names, caption in sections:
        lines = table(rows, values, kind, corners, names)
        if len(lines.splitlines()) > 2:
            text += [f"### {title}", "", caption, "", lines, ""]
    text.append(END)
    return "\n".join(text)


def main(argv):
    if len(argv) < 3:
        print("usage: doc/tables.py RUN_DESCRIPTION VALUES_CSV [VALUES_CSV ...]", file=sys.stderr)
        return 2
    run = argv[1]
    values = []
    for path in argv[2:]:
        print(f"reading {path}")
        values += read_values(Path(path))
    rows = load_rows([ROOT / "signoff" / name for name in ("lonchop.toml", "lonchop_ea.toml", "lonchop_loop.toml")])
    datasheet = ROOT / "doc" / "datasheet.md"
    text = datasheet.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise TableError("the datasheet needs exactly one pair of table markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    datasheet.write_text(head + render(rows, values, run) + tail)
    print(f"wrote the tables of {datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
