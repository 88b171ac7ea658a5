import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# decks include cells/weylift.spice relative to the project, so the project is on the source path
SPICEINIT = (
    "set num_threads=1\n"
    "set ng_nomodcheck\n"
    "set norefvalue\n"
    "set ngbehavior=hsa\n"
    f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n"
)

FAILURES = ("error", "aborted", "timestep too small")
FIGURE = re.compile(r"([a-z][a-z0-9_]*) =(| .*)")


class SimulationError(Exception):
    pass


def setting(name):
    if name not in os.environ:
        raise SimulationError(f"{name} is not set, so the bench was not started by signoff")
    return os.environ[name]


def signoff_files():
    return Path(setting("SIGNOFF_HEADER")), Path(setting("SIGNOFF_NETLIST"))


def compose(deck, header, netlist, extra=(), control=()):
    lines = deck.rstrip("\n").split("\n")
    if len(lines) < 3 or lines[-1].strip().lower() != ".end":
        raise SimulationError("the deck does not end with .end")

    # the title stays first, and a control block given here comes before the deck's own, so it runs first
    block = [".control", *control, ".endc"] if control else []
    composed = [lines[0], f".include {header}", f".include {netlist}", *extra, *block]
    composed += lines[1:]
    return "\n".join(composed) + "\n"


def with_trim(deck, header, netlist, control, extra=()):
    return compose(deck, header, netlist, extra, control)


def simulate(text, run_dir, name):
    run_dir = Path(run_dir)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    deck.write_text(text)
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT, cwd=run_dir)
    except OSError as error:
        raise SimulationError(f"cannot run ngspice ({error.strerror})") from None
    output = log.read_text()
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log}")
    lowered = output.lower()
    for word in FAILURES:
        if word in lowered:
            raise SimulationError(f"ngspice reported '{word}', see {log}")
    return output


def printed(output):
    figures = {}
    for line in output.split("\n"):
        match = FIGURE.fullmatch(line.strip())
        if not match:
            continue
        name, text = match.group(1), match.group(2).strip()
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{name} is printed as '{text}', not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} is printed as {text}")
        if name in figures:
            raise SimulationError(f"{name} is printed twice")
        figures[name] = value
    return figures
