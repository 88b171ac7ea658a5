import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import production_trim
import tester
from simulation import SimulationError, setting
from waveform import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="trimmed_deck.py", description="Run a deck at the code that the tester emulation picks for this part, in one session."
    )
    parser.add_argument("deck", type=Path, help="plain ngspice deck with a code parameter, beginning with the tester's slot")
    arguments = parser.parse_args(argv)
    name = arguments.deck.stem

    try:
        run_dir = Path(setting("SIGNOFF_DIR"))
        trim, figures = production_trim.session(arguments.deck.read_text(), run_dir, name)
    except (SimulationError, MeasureError, tester.TableError, OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    if trim.decision.reject:
        print(f"{name}: no code gives {tester.LIMIT_MV:g} mV or less, the part is a reject", file=sys.stderr)
        print(f"code = {trim.decision.code}")
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
