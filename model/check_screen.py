# margin screen window of the model against the datasheet's high time

import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from read_gen import MARGIN_HIGH_NS
import serom_model as model

FIGURES = ("screen_high_min_ns", "screen_high_max_ns", "screen_high_half_ns", "screen_sigma_ps_healthy",
           "weak_shift_mv", "weak_temp_c")


def screen(path):
    """Screen figures of a model bench's model.json, with its corner and temperature."""
    try:
        data = json.loads(Path(path).read_text())
        figures = {name: float(data["figures"][name]) for name in FIGURES}
        where = f"{data.get('corner') or 'corner unknown'} at {data.get('temp') or '?'} C"
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise SystemExit(f"cannot read the screen window from {path}: {error!r}")
    if not all(math.isfinite(value) for value in figures.values()):
        raise SystemExit(f"the screen figures in {path} are not all numbers")
    if figures["screen_sigma_ps_healthy"] <= 0:
        raise SystemExit(f"the healthy timing sigma in {path} is not positive")
    return where, figures


def main(argv):
    if len(argv) != 2:
        print("usage: check_screen.py MODEL_JSON")
        return 2
    where, figures = screen(argv[1])
    low, high = figures["screen_high_min_ns"], figures["screen_high_max_ns"]

    # window and the weak cell that sets its top
    print(f"{where}: margin screen window {low:.3f} to {high:.3f} ns, margin read high time {MARGIN_HIGH_NS} ns")
    print(f"weak cell: threshold {figures['weak_shift_mv']:.0f} mV high, which misses the access limit first"
          f" at {figures['weak_temp_c']:g} C")

    # healthy failure rate at the high time
    slack = MARGIN_HIGH_NS - figures["screen_high_half_ns"]
    rate = model.gaussian_tail(slack / (figures["screen_sigma_ps_healthy"] * 1e-3))
    print(f"healthy read: {slack * 1e3:.0f} ps above its 50% point, timing sigma"
          f" {figures['screen_sigma_ps_healthy']:.1f} ps, fails a margin read with a probability of {rate:.2g}")

    if low <= MARGIN_HIGH_NS <= high:
        print("the margin read high time lies inside the screen window")
        return 0
    print("the margin read high time lies outside the screen window")
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
