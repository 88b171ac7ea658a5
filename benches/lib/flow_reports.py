import math
import re


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path} ({error.strerror})") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not finite")
    return value


# detailed router's marker report
DRC_DETAIL = re.compile(r"\t(srcs:.*|comment: .*|bbox = \(.*\) - \(.*\) on Layer \S+)")


def drc_violations(path):
    count = 0
    for line_number, line in enumerate(read(path).splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("violation type: ") and line[len("violation type: "):].strip():
            count += 1
        elif count and DRC_DETAIL.fullmatch(line):
            continue
        else:
            raise ReportError(f"{path}:{line_number}: unexpected line '{line}'")
    return count


ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def router_violations(path):
    counts = ROUTE_COUNT.findall(read(path))
    if not counts:
        raise ReportError(f"{path}: no violation count from the detailed router")
    return int(counts[-1])


# antenna checker's report, one block a net
ANTENNA_NET = re.compile(r"Net - \S+")
ANTENNA_PIN = re.compile(r"  \S+  \(\S+\)  \S+")
ANTENNA_LAYER = re.compile(r"\[\d+\]  \S+:")
ANTENNA_RATIO = re.compile(r"  (PAR|CAR):\s+([-+.\deE]+)(\*?)\s+Ratio:\s+([-+.\deE]+)\s+\([\w. ]+\)")
ANTENNA_TOTAL = re.compile(r"(Number of pins violated|Number of nets violated|Total number of unspecial nets): (\d+)")


def antenna_violations(path):
    violating = set()
    net = None
    totals = {}
    for line_number, line in enumerate(read(path).splitlines(), start=1):
        where = f"{path}:{line_number}"
        if not line.strip() or line.startswith("Warning"):
            continue
        if ANTENNA_NET.fullmatch(line):
            net = line[len("Net - "):]
            continue
        total = ANTENNA_TOTAL.fullmatch(line)
        if total:
            totals[total.group(1)] = int(total.group(2))
            continue
        ratio = ANTENNA_RATIO.fullmatch(line)
        if net and ratio:
            number(ratio.group(2), where)
            number(ratio.group(4), where)
            if ratio.group(3):
                violating.add(net)
            continue
        if net and (ANTENNA_PIN.fullmatch(line) or ANTENNA_LAYER.fullmatch(line)):
            continue
        raise ReportError(f"{where}: unexpected line '{line}'")
    stated = totals.get("Number of nets violated")
    if stated is not None and stated != len(violating):
        raise ReportError(f"{path}: states {stated} violating nets where {len(violating)} are marked")
    return len(violating)


# lines that flow/slack.tcl prints
TIMING_LINES = {
    "setup": re.compile(r"worst slack max (\S+)"),
    "hold": re.compile(r"worst slack min (\S+)"),
    "registers": re.compile(r"registers = (\S+)"),
    "constraint_warnings": re.compile(r"constraint_warnings = (\S+)"),
    "unannotated_nets": re.compile(r"unannotated_nets = (\S+)"),
}


def timing(text, where):
    found = {}
    for line in text.splitlines():
        for name, pattern in TIMING_LINES.items():
            match = pattern.fullmatch(line.strip())
            if match:
                if name in found:
                    raise ReportError(f"{where}: '{name}' is printed twice")
                found[name] = number(match.group(1), where)
    missing = [name for name in TIMING_LINES if name not in found]
    if missing:
        raise ReportError(f"{where}: no {', '.join(missing)} in the timing report")
    if found["registers"] < 1:
        raise ReportError(f"{where}: the routed netlist holds no register")
    if found["constraint_warnings"] > 0:
        raise ReportError(f"{where}: the constraints leave {found['constraint_warnings']:g} warnings (unclocked or unconstrained points)")
    if found["unannotated_nets"] > 0:
        raise ReportError(f"{where}: {found['unannotated_nets']:g} nets have no routed parasitics")
    return min(found["setup"], found["hold"])
