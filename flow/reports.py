# ------------------------------------------------------------------------------
# reports.py  routing, slack and leakage figures from the sequencer's flow
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "rx_sequencer"
VARIANT = "base"

DRC_KEYS = ("violation type:", "srcs:", "bbox", "congestion information:", "comment:")
NUMBER = r"([-+0-9.eE]+|[-+]?inf)"


class ReportError(Exception):
    pass


def folders(work):
    work = Path(work)
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return work / "reports" / tail, work / "logs" / tail, work / "results" / tail


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: unreadable ({error})") from None


def to_number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}: {text} is not finite, so nothing was timed")
    return value


def last_count(text, pattern, path, what):
    found = re.findall(pattern, text)
    if not found:
        raise ReportError(f"{path}: no {what}")
    return int(found[-1])


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def drc_markers(path):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    markers = boxes = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if not line.startswith(DRC_KEYS):
            raise ReportError(f"{path}:{number}: unparsed line '{line}'")
        markers += line.startswith("violation type:")
        boxes += line.startswith("bbox")
    if boxes != markers:
        raise ReportError(f"{path}: {markers} violations but {boxes} boxes")
    return markers


def route_violations(reports, logs):
    """DRC violations after detailed routing plus nets that break the antenna rule."""
    markers = drc_markers(Path(reports) / "5_route_drc.rpt")
    log_path = Path(logs) / "5_2_route.log"
    log = read_text(log_path)
    logged = last_count(log, r"DRT-0199\]\s+Number of violations = (\d+)", log_path,
                        "final count of routing violations")
    if logged != markers:
        raise ReportError(f"{log_path}: {logged} violations, but the DRC report lists {markers}")
    antenna_nets = last_count(log, r"ANT-0002\] Found (\d+) net violations", log_path,
                              "antenna check")
    return markers + antenna_nets


# ------------------------------------------------------------------------------
# Slack and power
# ------------------------------------------------------------------------------

def worst_slack(path, kind):
    """Worst slack in ns of report_worst_slack -max or -min."""
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", read_text(path), re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{path}: {len(found)} lines of worst {kind} slack, not one")
    return to_number(found[0], path)


def leakage_watts(path):
    """Total leakage in W from the power table of report_power."""
    lines = read_text(path).splitlines()
    header = next((line.split() for line in lines if line.split()[:1] == ["Group"]), None)
    if header is None or "Leakage" not in header:
        raise ReportError(f"{path}: no power table")
    column = header.index("Leakage") - 1
    totals = [line.split() for line in lines if line.split()[:1] == ["Total"]]
    if len(totals) != 1 or len(totals[0]) < 6:
        raise ReportError(f"{path}: no single total row")
    value = to_number(totals[0][1 + column], path)
    if value <= 0:
        raise ReportError(f"{path}: leakage {value} W is not positive")
    return value


def liberty_of(path):
    found = re.findall(r"^liberty (\S+)\s*$", read_text(path), re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{path}: no single liberty line")
    return Path(found[0])


def liberty_conditions(path):
    """Nominal supply in V and temperature in C of a Liberty file."""
    text = read_text(path)
    values = {}
    for key in ("nom_voltage", "nom_temperature"):
        found = re.search(rf"^\s*{key}\s*:\s*{NUMBER}\s*;", text, re.MULTILINE)
        if not found:
            raise ReportError(f"{path}: no {key}")
        values[key] = to_number(found.group(1), path)
    if values["nom_voltage"] <= 0:
        raise ReportError(f"{path}: supply {values['nom_voltage']} V")
    return values["nom_voltage"], values["nom_temperature"]


# ------------------------------------------------------------------------------
# Figures and the leakage include
# ------------------------------------------------------------------------------

def check_fresh(reports, results, sources):
    final = Path(results) / "6_final.odb"
    if not final.is_file():
        raise ReportError(f"{final} is missing")
    for source in sources:
        if Path(source).stat().st_mtime > final.stat().st_mtime:
            raise ReportError(f"{source} is newer than {final}: run make flow")
    for corner in ("slow", "fast", "leakage"):
        report = Path(reports) / f"seq_{corner}.rpt"
        if report.is_file() and report.stat().st_mtime < final.stat().st_mtime:
            raise ReportError(f"{report} is older than {final}: run make flow")


def figures(work):
    reports, logs, _ = folders(work)
    return {
        "route_violations": route_violations(reports, logs),
        "setup_slack_ns": worst_slack(reports / "seq_slow.rpt", "max"),
        "hold_slack_ns": worst_slack(reports / "seq_fast.rpt", "min"),
    }


def leakage_include(work, target):
    reports, _, _ = folders(work)
    report = reports / "seq_leakage.rpt"
    watts = leakage_watts(report)
    liberty = liberty_of(report)
    volts, celsius = liberty_conditions(liberty)
    amperes = watts / volts
    name = Path(target).name
    Path(target).write_text(
        "* " + "-" * 78 + "\n"
        f"* {name}  sequencer leakage from the flow, {liberty.stem}\n"
        "* " + "-" * 78 + "\n"
        f"* {watts:.4e} W at {volts:g} V and {celsius:g} C, drawn at every corner\n"
        f"iseq vdd 0 dc {amperes:.4e}\n")
    return amperes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the sequencer's flow")
    parser.add_argument("work", help="the flow's work folder (WORK_HOME)")
    parser.add_argument("--leakage-include", metavar="FILE",
                        help="write the leakage current source for the power-down bench")
    parser.add_argument("--sources", nargs="*", default=[],
                        help="inputs of the flow that must be older than its layout")
    options = parser.parse_args(argv)
    try:
        reports, _, results = folders(options.work)
        check_fresh(reports, results, options.sources)
        if options.leakage_include:
            amperes = leakage_include(options.work, options.leakage_include)
            print(f"leakage_ua = {amperes * 1e6:.4f}")
            return 0
        for name, value in figures(options.work).items():
            print(f"{name} = {value:g}")
    except ReportError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
