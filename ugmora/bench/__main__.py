"""Run a section bench, under signoff or on its own"""

import argparse
import os
import sys
import time
from pathlib import Path

from ugmora.bench import BenchError, delay, modes, wakeup
from ugmora.bench.section import SECTION, read_section
from ugmora.bench.spice import Setup

REPO = Path(__file__).resolve().parents[2]
BENCHES = {"delay_loss": delay, "modes": modes, "wakeup": wakeup}


def progress(text):
    print(text, file=sys.stderr, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ugmora.bench", description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", help="run on its own at this corner of the specification, "
                                         "on build/extracted (default: the corner that signoff sets)")
    parser.add_argument("--folder", type=Path, help="run folder when run on its own")
    parser.add_argument("--size", type=int, default=SECTION, help="bits on the footer")
    parser.add_argument("--explicit", action="store_true", help="every bit as an instance of its own")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        if args.explicit and args.bench == "delay_loss":
            raise BenchError("delay_loss places the cells along the VVSS wire itself; --explicit is for modes and wakeup")
        if args.corner:
            folder = args.folder or REPO / "build" / "bench" / args.bench / args.corner
            setup = Setup.standalone(args.corner, folder)
        elif "SIGNOFF_DIR" in os.environ:
            setup = Setup.from_signoff()
        else:
            raise BenchError("give --corner, or run under signoff, which sets SIGNOFF_DIR")
        section = read_section(setup.netlist, args.size, args.explicit)
        values = BENCHES[args.bench].run(setup, section, progress)
    except BenchError as error:
        print(f"bench {args.bench}: error: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    progress(f"bench {args.bench}: {setup.corner.name} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
