#!/usr/bin/env python3
import re
import sys

CORNERS = ("slow", "fast")
TIME_UNITS_NS = {"1ps": 1e-3, "1ns": 1.0}

# The per-corner slacks are printed to 1 ps, so the overall worst must agree to rounding.
AGREEMENT_NS = 0.0015

SECTION = re.compile(r"^=+\nfinish (.+)\n-+\n", re.M)
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
UNIT = re.compile(r"^\s*time\s+(\S+)\s*$", re.M)
COUNT = re.compile(r"^(setup|hold) violation count (\S+)\s*$", re.M)
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)


class ReportError(Exception):
    pass


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{what}: '{text}' is not a count")
    return int(text)


def split_sections(text):
    parts = SECTION.split(text)
    sections = {}
    for title, body in zip(parts[1::2], parts[2::2]):
        title = title.strip()
        if title in sections:
            raise ReportError(f"section '{title}' appears twice")
        sections[title] = body
    return sections


def section(sections, title):
    if title not in sections:
        raise ReportError(f"final report has no section '{title}'")
    return sections[title]


def time_scale(sections):
    units = UNIT.findall(section(sections, "report_units"))
    if len(units) != 1:
        raise ReportError("report_units gives no single time unit")
    if units[0] not in TIME_UNITS_NS:
        raise ReportError(f"unknown time unit '{units[0]}'")
    return TIME_UNITS_NS[units[0]]


def worst_path_slack(body, title, corner):
    paths = len(re.findall(r"^Startpoint: ", body, re.M))
    corners = re.findall(r"^Corner: (\S+)\s*$", body, re.M)
    slacks = SLACK.findall(body)
    if paths == 0:
        raise ReportError(f"'{title}' holds no path")
    if len(slacks) != paths or len(corners) != paths:
        raise ReportError(f"'{title}' has {paths} paths but {len(slacks)} slacks "
                          f"and {len(corners)} corner lines (cut or garbled)")
    if any(name != corner for name in corners):
        raise ReportError(f"'{title}' holds a path of another corner")

    values = []
    for text, verdict in slacks:
        value = number(text, title)
        if (value < 0) != (verdict == "VIOLATED"):
            raise ReportError(f"'{title}': slack {text} marked {verdict}")
        values.append(value)
    return min(values)


def overall_worst(sections, delay):
    title = f"report_worst_slack -{delay}"
    found = WORST.findall(section(sections, title))
    if len(found) != 1 or found[0][0] != delay:
        raise ReportError(f"'{title}' gives no single worst slack")
    return number(found[0][1], title)


def violation_count(sections, kind):
    title = f"{kind}_violation_count"
    found = COUNT.findall(section(sections, title))
    if len(found) != 1 or found[0][0] != kind:
        raise ReportError(f"'{title}' gives no single count")
    return count(found[0][1], title)


def read_final_report(text):
    sections = split_sections(text)
    scale = time_scale(sections)

    figures = {}
    for delay, name in (("max", "setup_slack_ns"), ("min", "hold_slack_ns")):
        corner_worst = []
        for corner in CORNERS:
            title = f"report_checks -path_delay {delay} -corner {corner}"
            corner_worst.append(worst_path_slack(section(sections, title), title, corner))
        worst = min(corner_worst)
        overall = overall_worst(sections, delay)
        if abs(worst - overall) * scale > AGREEMENT_NS:
            raise ReportError(f"worst {delay} slack over the corners, {worst}, "
                              f"disagrees with report_worst_slack, {overall}")
        figures[name] = worst * scale

    figures["timing_violations"] = (violation_count(sections, "setup")
                                    + violation_count(sections, "hold"))
    return figures


def read_route_log(text):
    if ROUTE_DONE not in text:
        raise ReportError("route log does not reach the end of detailed routing")
    drc = ROUTE_COUNT.findall(text)
    antenna = ANTENNA_COUNT.findall(text)
    if not drc:
        raise ReportError("route log gives no routing violation count")
    if not antenna:
        raise ReportError("route log gives no antenna check")

    # The last count of each is the one after the router's and the antenna repair's last pass.
    return {"route_violations": int(drc[-1]), "antenna_violations": int(antenna[-1])}


def read_flow(final_report, route_log):
    timing = read_final_report(final_report)
    route = read_route_log(route_log)

    # Routing DRC, antenna nets, and the setup and hold violation counts of the final report
    violations = (route["route_violations"] + route["antenna_violations"]
                  + timing["timing_violations"])
    return {
        "violations": violations,
        "setup_slack_ns": timing["setup_slack_ns"],
        "hold_slack_ns": timing["hold_slack_ns"],
    }


def main(argv):
    if len(argv) != 3:
        print("usage: flow/report.py FINAL_REPORT ROUTE_LOG", file=sys.stderr)
        return 2
    try:
        texts = []
        for path in argv[1:]:
            with open(path) as handle:
                texts.append(handle.read())
        figures = read_flow(*texts)
    except (OSError, ReportError) as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
