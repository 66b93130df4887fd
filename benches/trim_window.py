#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_window.py  trim window factors from two offset sweeps
# ---------------------------------------------------------------------------
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import offset  # noqa: E402

WINDOW_LIMIT = 1.65


def factors(slow, fast):
    """Lines of the window table from the slow and fast corners' sweeps."""
    lines = []
    spreads = offset.corner_spread(slow, fast)
    for (swing, channel), ratio in spreads.items():
        lines.append(f"corner_spread_{channel}_{swing} {ratio:.4f}")
    lines.append(f"corner_spread {max(spreads.values()):.4f}")

    for name, sweeps in (("slow", slow), ("fast", fast)):
        taps = offset.tap_spread(sweeps)
        for channel, ratio in taps.items():
            lines.append(f"tap_spread_{channel}_{name} {ratio:.4f}")
        graded = max(offset.graded_step(offsets) for offsets in sweeps.values())
        lines.append(f"graded_step_{name} {graded:.4f}")

    products = offset.window_product(slow, fast)
    for channel, ratio in products.items():
        lines.append(f"window_product_{channel} {ratio:.4f}")
    lines.append(f"window_product {max(products.values()):.4f}")
    return lines, max(products.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim window factors from two offsets.csv files")
    parser.add_argument("slow", help="offsets.csv of the offset bench at ss")
    parser.add_argument("fast", help="offsets.csv of the offset bench at ff")
    args = parser.parse_args(argv)
    try:
        lines, product = factors(offset.read_sweeps(args.slow), offset.read_sweeps(args.fast))
    except (offset.SimulationError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"window {'within' if product <= WINDOW_LIMIT else 'beyond'} {WINDOW_LIMIT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
