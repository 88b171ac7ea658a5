import os
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

from command import run_logged
from flow_reports import ReportError, antenna_violations, drc_violations, router_violations, timing

CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
DESIGN = "weylift_trim"
FLOW_MINUTES = 10
STA_MINUTES = 2


class FlowError(Exception):
    pass


def work_folder():
    run_dir = os.environ.get("SIGNOFF_DIR")
    return Path(run_dir) / "flow" if run_dir else ROOT / "build" / "flow"


def run(command, log, minutes, **options):
    return run_logged(command, log, minutes, FlowError, **options)


def flow_variable(name, work):
    text = run(["make", "--no-print-directory", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"print-{name}"],
               work / f"print_{name}.log", 1)
    for line in text.splitlines():
        if line.startswith(f"{name}: "):
            paths = line[len(name) + 2:].split()
            if len(paths) == 1 and Path(paths[0]).is_file():
                return paths[0]
    raise FlowError(f"the flow gives no single Liberty file in {name}")


def main():
    start = time.monotonic()
    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        work = work_folder()
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        run([str(ROOT / "flow" / "run.sh")], work / "flow.log", FLOW_MINUTES, env={**os.environ, "FLOW_WORK": str(work)})

        reports = work / "reports" / "sky130hd" / DESIGN / "base"
        logs = work / "logs" / "sky130hd" / DESIGN / "base"
        results = work / "results" / "sky130hd" / DESIGN / "base"
        drc = drc_violations(reports / "5_route_drc.rpt")
        routed = router_violations(logs / "5_2_route.log")
        if routed != drc:
            raise ReportError(f"the router counts {routed} violations and its report lists {drc}")
        antenna = antenna_violations(reports / "drt_antennas.log")

        slack = {}
        for corner in ("slow", "fast"):
            liberty = flow_variable(f"{corner.upper()}_LIB_FILES", work)
            text = run(["sta", "-no_init", "-no_splash", "-exit", str(SLACK_SCRIPT)], work / f"sta_{corner}.log", STA_MINUTES,
                       env={**os.environ, "LIBERTY": liberty, "RESULTS": str(results)})
            slack[corner] = timing(text, f"sta_{corner}.log")
    except (FlowError, ReportError) as error:
        print(f"trim_flow: {error}", file=sys.stderr)
        return 1

    print(f"trim_flow: {time.monotonic() - start:.0f} s", file=sys.stderr)
    print(f"violations = {drc + antenna}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
