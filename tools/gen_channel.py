#!/usr/bin/env python3
"""Write benches/channel.sp, the bench channel and package, from the RLGC model."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from geoflash.channel import load_parameters, netlist  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", type=Path,
                        help="flat TOML file overriding the default channel parameters")
    parser.add_argument("--output", type=Path, default=ROOT / "benches" / "channel.sp")
    parser.add_argument("--check", action="store_true",
                        help="fail unless the output file already holds exactly this text")
    args = parser.parse_args(argv)

    parameters = load_parameters(args.parameters)
    text = netlist(parameters)
    if args.check:
        if not args.output.is_file() or args.output.read_text() != text:
            sys.exit(f"{args.output} is missing or stale, rerun tools/gen_channel.py")
        print(f"{args.output} is up to date")
        return
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
