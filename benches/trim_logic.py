import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

from command import run_logged
from logic_report import FIGURES, ReportError, figures

SOURCES = [ROOT / "rtl" / "weylift_trim.sv", ROOT / "model" / "weylift.sv", ROOT / "benches" / "trim_logic.sv"]
PARAMETERS = ROOT / "model" / "parameters.txt"
MINUTES = 5


class BenchError(Exception):
    pass


def work_folder():
    run_dir = os.environ.get("SIGNOFF_DIR")
    return Path(run_dir) / "logic" if run_dir else ROOT / "build" / "logic"


def run(command, log):
    return run_logged(command, log, MINUTES, BenchError, cwd=ROOT)


def main():
    start = time.monotonic()
    try:
        for source in SOURCES + [PARAMETERS]:
            if not source.is_file():
                raise BenchError(f"{source.relative_to(ROOT)} is missing")
        work = work_folder()
        work.mkdir(parents=True, exist_ok=True)
        image = work / "trim_logic.vvp"
        image.unlink(missing_ok=True)
        run(["iverilog", "-g2012", "-Wall", "-s", "trim_logic", "-o", str(image), *map(str, SOURCES)], work / "compile.log")
        text = run(["vvp", "-n", str(image), f"+parameters={PARAMETERS}"], work / "run.log")
        result = figures(text, str(work / "run.log"))
    except (BenchError, ReportError) as error:
        print(f"trim_logic: {error}", file=sys.stderr)
        return 1

    for line in text.splitlines():
        if line.startswith("trim_logic: "):
            print(line, file=sys.stderr)
    print(f"trim_logic: {time.monotonic() - start:.1f} s", file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {result[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
