#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from geoflash import lane  # noqa: E402

if __name__ == "__main__":
    try:
        lane.main()
    except Exception as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
