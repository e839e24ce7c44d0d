#!/usr/bin/env python3
"""Figures of the routed sequencer: worst slack over the Liberty corners' reports of flow/report.tcl,
violations from them and from the detailed router, and the routed netlist against the simulated one."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist_compare  # noqa: E402

REPORT_KEYS = ("corner", "setup_slack_ns", "hold_slack_ns", "max_slew", "max_capacitance",
               "max_fanout", "unplaced", "placement_check", "antenna")
COUNT_KEYS = REPORT_KEYS[3:]
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def read_report(path):
    """One corner's figures and counts from flow/report.tcl's log."""
    text = read_text(path)
    if re.search(r"^\[ERROR|^Error:", text, re.M):
        raise ReportError(f"{path}: OpenROAD reported an error")
    values = {}
    for line in text.splitlines():
        if line.startswith("flow "):
            words = line.split()
            if len(words) != 3 or words[1] not in REPORT_KEYS:
                raise ReportError(f"{path}: unreadable line '{line}'")
            if words[1] in values:
                raise ReportError(f"{path}: {words[1]} given twice")
            values[words[1]] = words[2]
    missing = [key for key in REPORT_KEYS if key not in values]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")

    report = {"corner": values["corner"]}
    for key in ("setup_slack_ns", "hold_slack_ns"):
        if not re.fullmatch(NUMBER, values[key]):
            raise ReportError(f"{path}: {key} '{values[key]}' is no number")
        report[key] = float(values[key])
    for key in COUNT_KEYS:
        if not re.fullmatch(r"\d+", values[key]):
            raise ReportError(f"{path}: {key} '{values[key]}' is no count")
        report[key] = int(values[key])

    # parasitics on every driver, and every endpoint timed
    annotation = re.findall(r"^Found (\d+) (unannotated|partially unannotated) drivers\.", text, re.M)
    if sorted(kind for _, kind in annotation) != ["partially unannotated", "unannotated"]:
        raise ReportError(f"{path}: no parasitic annotation counts")
    report["unannotated"] = sum(int(count) for count, _ in annotation)
    unconstrained = re.findall(r"There (?:are|is) (\d+) unconstrained endpoints?\.", text)
    report["unconstrained"] = sum(int(count) for count in unconstrained)
    return report


def router_violations(path):
    """Violations in the detailed router's final report (empty when there are none)."""
    text = read_text(path)
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if count == 0 and text.strip():
        raise ReportError(f"{path}: text but no 'violation type' entries")
    return count


def summary(reports, drc_count):
    """Worst slack of all corners, and violations: the router's plus the largest count of
    each kind at any corner."""
    if len(reports) < 2:
        raise ReportError(f"{len(reports)} corner reports, slow and fast needed")
    corners = [report["corner"] for report in reports]
    if len(set(corners)) != len(corners):
        raise ReportError(f"a corner is reported twice: {', '.join(corners)}")
    setup = min(report["setup_slack_ns"] for report in reports)
    hold = min(report["hold_slack_ns"] for report in reports)
    kinds = COUNT_KEYS + ("unannotated", "unconstrained")
    counts = {kind: max(report[kind] for report in reports) for kind in kinds}
    return setup, hold, drc_count + sum(counts.values()), counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", nargs="+", help="flow/report.tcl logs, one a corner")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--routed", required=True, help="routed Verilog netlist")
    parser.add_argument("--simulated", required=True, help="SPICE gate netlist the benches simulate")
    parser.add_argument("--kit", required=True, help="SPICE file of the kit's standard cells")
    parser.add_argument("--top", default="rfsw_seq")
    args = parser.parse_args(argv)

    try:
        differences = netlist_compare.compare(
            netlist_compare.read_verilog(args.routed, args.top),
            netlist_compare.read_spice(args.simulated, netlist_compare.read_subcircuits(args.kit),
                                       args.top))
        reports = [read_report(path) for path in args.reports]
        drc_count = router_violations(args.drc)
        setup, hold, violations, counts = summary(reports, drc_count)
    except (ReportError, netlist_compare.NetlistError) as error:
        print(f"flow_check: {error}", file=sys.stderr)
        return 1
    if differences:
        print("flow_check: the routed netlist differs from the simulated one:", file=sys.stderr)
        for line in differences:
            print(f"  {line}", file=sys.stderr)
        return 1

    print("Routed netlist: the same cells and connections as the simulated gate netlist")
    for report in reports:
        print(f"Corner {report['corner']}: setup slack {report['setup_slack_ns']:.4f} ns, "
              f"hold slack {report['hold_slack_ns']:.4f} ns")
    print(f"Violations: router {drc_count}, " +
          ", ".join(f"{kind.replace('_', ' ')} {count}" for kind, count in counts.items()))
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
