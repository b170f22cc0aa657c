# margin screen window of the model against the datasheet's high time

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from read_gen import MARGIN_HIGH_NS


def window(path):
    """Screen window (low, high) in ns from a model bench's model.json."""
    try:
        figures = json.loads(Path(path).read_text())["figures"]
        low, high = float(figures["screen_high_min_ns"]), float(figures["screen_high_max_ns"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"cannot read the screen window from {path}: {error}")
    if not low == low or not high == high:
        raise SystemExit(f"the screen window in {path} is not a number")
    return low, high


def main(argv):
    if len(argv) != 2:
        print("usage: check_screen.py MODEL_JSON")
        return 2
    low, high = window(argv[1])
    print(f"margin screen window {low:.3f} to {high:.3f} ns, margin read high time {MARGIN_HIGH_NS} ns")
    if low <= MARGIN_HIGH_NS <= high:
        print("the margin read high time lies inside the screen window")
        return 0
    print("the margin read high time lies outside the screen window")
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
