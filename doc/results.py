#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results.py  datasheet tables from the sign-off values
# ------------------------------------------------------------------------------
"""Writes one Markdown table a configuration, every row at every corner with its
limit and source, from signoff/NAME.toml and build/signoff/NAME/spec/values.csv.

    python3 doc/results.py rx core cross band433 > build/results.md"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class ResultError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load_config(name):
    """Rows and corners of a configuration, its includes merged."""
    path = ROOT / "signoff" / f"{name}.toml"
    if not path.is_file():
        raise ResultError(f"{path} is missing")
    config = tomllib.loads(path.read_text())
    rows, corners = list(config.get("spec", [])), list(config.get("corner", []))
    for include in ([config["include"]] if isinstance(config.get("include"), str) else config.get("include", [])):
        part = tomllib.loads((ROOT / include).read_text())
        rows += part.get("spec", [])
        corners += part.get("corner", [])
    if not rows or not corners:
        raise ResultError(f"{path}: no rows or no corners")
    return rows, [corner["name"] for corner in corners]


def load_values(name):
    path = ROOT / "build" / "signoff" / name / "spec" / "values.csv"
    if not path.is_file():
        raise ResultError(f"{path} is missing")
    with open(path) as stream:
        table = list(csv.DictReader(stream))
    values = {}
    for line in table:
        try:
            # a sampled row reads "corner, 3sigma of 30 samples" and gives both
            # ends, a row with conditions "corner name=value"
            key = (line["row"], line["where"].split(",")[0].split()[0])
            values.setdefault(key, []).append((float(line["value"]), line["netlist"]))
        except (KeyError, ValueError, AttributeError):
            raise ResultError(f"{path}: unread line {line}")
    return values


def worst(row, found):
    """The value that stands furthest against the row's limit."""
    if row.get("min") is not None and row.get("max") is None:
        return min(found)
    if row.get("max") is not None and row.get("min") is None:
        return max(found)
    if len(found) != 1:
        raise ResultError(f"row {row['name']}: {len(found)} values under a two-sided limit")
    return found[0]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        text = "none"
    else:
        text = f"{low:g} to {high:g}" if low is not None and high is not None else \
            f"min {low:g}" if low is not None else f"max {high:g}"
    if row.get("statistic"):
        text += f", {row['statistic']} of {row.get('samples', '')}"
    return text + (" (stretch)" if row.get("stretch") else "")


# What each bench simulates. The extracted core is the switch bank and the
# TIAs from their folded extraction; every other block is its schematic.
SOURCES = {
    "tones":      "extracted core",
    "hr_tones":   "extracted core",
    "iip3":       "extracted core",
    "wake":       "extracted core",
    "idle":       "extracted core",
    "powerdown":  "extracted core",
    "tia_loop":   "extracted TIA",
    "sum_loop":   "schematic",
    "bias_start": "schematic",
    "phasegen":   "extracted switches",
    "model":      "model",
    "seq_bench":  "RTL, Icarus",
    "seq_reset":  "RTL, Icarus",
    "seq_flow":   "routed netlist, OpenSTA",
    "switch_path": "extracted with resistance",
    "tia_zt":     "extracted",
}


# Harmonic rejection holds for the clock that every bench drives, complementary
# 50 ps ramps from 50 ohm (datasheet section 3), so its rows name it.
CLOCK_BOUND = {"model.hr3_db", "model.hr5_db", "hr_tones.cg_i_db", "hr_tones.cg_q_db"}


def source_text(row):
    bench = row["figure"].split(".")[0]
    if bench not in SOURCES:
        raise ResultError(f"row {row['name']}: no source for bench {bench}")
    if row["figure"] in CLOCK_BOUND:
        return SOURCES[bench] + ", clock as in section 3"
    return SOURCES[bench]


def table(name):
    rows, corners = load_config(name)
    values = load_values(name)
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " | Source |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    for row in rows:
        cells = []
        for corner in corners:
            found = values.get((row["name"], corner))
            if row.get("corners") is not None and corner not in row["corners"]:
                cells.append("")
            elif found is None:
                cells.append("not run")
            else:
                value, _ = worst(row, found)
                cells.append(f"{value:.4g}")
        lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {source_text(row)} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        for name in argv[1:]:
            print(f"Configuration {name}:\n\n{table(name)}\n")
    except (ResultError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
