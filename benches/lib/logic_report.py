import re


class ReportError(Exception):
    pass


FIGURES = ("failures", "checks", "reset_unknowns")
FIGURE_LINE = re.compile(r"(\w+) = (.*)")
RUN_ERROR = re.compile(r"(ERROR|FATAL):")


def figures(text, where):
    found = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        if RUN_ERROR.match(line):
            raise ReportError(f"{where}:{line_number}: the simulation stopped with '{line}'")
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name not in FIGURES:
            raise ReportError(f"{where}:{line_number}: unknown figure '{name}'")
        if name in found:
            raise ReportError(f"{where}:{line_number}: '{name}' is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise ReportError(f"{where}:{line_number}: '{value}' is not a count")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ReportError(f"{where}: no {', '.join(missing)}, so the bench did not finish")
    if found["checks"] == 0:
        raise ReportError(f"{where}: the bench made no check")
    return found
