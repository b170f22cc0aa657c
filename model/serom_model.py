# serom read-path model

import math
import re

# Gaussian tail that a failure rate may not exceed in the screen and timing figures
TARGET_FAILURE_RATE = 1e-9


class ModelError(Exception):
    pass


# read figures from a run log

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def read_figures(text, names):
    """Return the named figures printed as 'name = value' lines, all of them or an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"figure {name} is not a number: {value!r}")
        if not math.isfinite(number):
            raise ModelError(f"figure {name} is not finite: {value!r}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError("missing figures: " + ", ".join(missing))
    return {name: found[name] for name in names}


# bitline capacitance of the drawn array

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix and suffix[0] in UNITS:
        return value * UNITS[suffix[0]]
    if suffix:
        raise ModelError(f"unknown SPICE unit in {text!r}")
    return value


def subckt_lines(netlist, subckt):
    """Lines of one subcircuit of a netlist, split into words, or an error if it is absent."""
    inside = False
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == subckt:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside:
            lines.append((line, words))
    if not inside:
        raise ModelError(f"no subcircuit {subckt} in the netlist")
    return lines


def array_capacitances(netlist, subckt="rom_array"):
    """Capacitors of the extracted array, as {(node, node): farad} with nodes sorted."""
    caps = {}
    for line, words in subckt_lines(netlist, subckt):
        if words[0][0] in "Cc":
            match = CAPACITOR.match(line)
            if not match:
                raise ModelError(f"unreadable capacitor line: {line!r}")
            a, b, value = match.groups()
            key = tuple(sorted((a, b)))
            caps[key] = caps.get(key, 0.0) + spice_number(value)
    if not caps:
        raise ModelError(f"subcircuit {subckt} has no capacitors, so it is not an extraction")
    return caps


def bitline_wire(caps, column, active):
    """Wire capacitance of bitline `column` that its cell must discharge.

    Coupling to a neighbouring bitline counts in full when that bitline holds its level
    and not at all when it falls with this one in the same read (active[j] true).
    """
    net = f"BL{column}"
    total = 0.0
    seen = False
    for (a, b), value in caps.items():
        if net not in (a, b):
            continue
        seen = True
        other = b if a == net else a
        if other.startswith("BL") and other[2:].isdigit():
            if not active.get(int(other[2:]), False):
                total += value
        else:
            total += value
    if not seen:
        raise ModelError(f"no capacitance on {net}")
    return total


# bitline and tree

def fit_line(xs, ys):
    """Least-squares line through the points, as (intercept, slope)."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ModelError("a line needs two points or more")
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ModelError("a line needs two different abscissae")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def discharge_capacitance(current, start_time, end_time, start_level, end_level):
    """Capacitance that a constant current takes from one level to a lower one in the given time."""
    swing = start_level - end_level
    if swing <= 0 or end_time <= start_time or current <= 0:
        raise ModelError("a discharge needs a falling level, a later end and a positive current")
    return current * (end_time - start_time) / swing


def bitline_capacitance(cells, fixed, per_cell):
    """C_BL(N) = C_0 + N C_j"""
    return fixed + cells * per_cell


def discharge_time(capacitance, vdd, level, current):
    """Time for a constant current to take a node from VDD down to `level`."""
    if current <= 0:
        raise ModelError("the cell current must be positive")
    return capacitance * (vdd - level) / current


def sense_node_time(onset, capacitance, vdd, trip, current, tree_lag):
    """t_SN = t_on + (C_BL + C_tree) (VDD - V_trip) / I_cell + tau_tree"""
    return onset + discharge_time(capacitance, vdd, trip, current) + tree_lag


def access_time(wlen, wordline, sense_node, sense_to_dout):
    """CLK to WLEN, WLEN to wordline, wordline to trip, trip to DOUT."""
    return wlen + wordline + sense_node + sense_to_dout


def worst(values):
    """Largest value of a {key: value} map, as (key, value)."""
    if not values:
        raise ModelError("nothing to pick the worst of")
    key = max(values, key=lambda k: values[k])
    return key, values[key]


def error_pct(model, reference):
    if reference <= 0:
        raise ModelError("the reference access time must be positive")
    return abs(model - reference) / reference * 100.0


# mismatch, noise and failure rate

def sample_sigma(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise ModelError("a sigma needs two samples or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def integrated_noise(frequencies, densities):
    """RMS of a noise density (V/sqrt(Hz)) integrated over frequency by trapezoids."""
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise ModelError("a noise spectrum needs two points or more")
    power = 0.0
    for i in range(1, len(frequencies)):
        width = frequencies[i] - frequencies[i - 1]
        if width <= 0:
            raise ModelError("noise frequencies must rise")
        power += width * (densities[i] ** 2 + densities[i - 1] ** 2) / 2
    return math.sqrt(power)


def timing_sigma(trip_sigma, noise_sigma, slope):
    """Spread of the trip time from trip mismatch and noise, for a sense node falling at `slope` V/s."""
    if slope <= 0:
        raise ModelError("the sense node slope must be positive")
    return math.sqrt(trip_sigma ** 2 + noise_sigma ** 2) / slope


def gaussian_tail(z):
    """Probability that a standard normal variable exceeds z."""
    return 0.5 * math.erfc(z / math.sqrt(2))


def bisect(too_low, low, high, steps):
    """Narrow [low, high] around the edge where too_low(x) turns false."""
    for _ in range(steps):
        middle = (low + high) / 2
        if too_low(middle):
            low = middle
        else:
            high = middle
    return low, high


def gaussian_tail_inverse(probability):
    """z for which gaussian_tail(z) equals the probability."""
    if not 0 < probability < 1:
        raise ModelError("a probability must lie between 0 and 1")
    low, high = bisect(lambda z: gaussian_tail(z) > probability, -40.0, 40.0, 200)
    return (low + high) / 2


def read_one_failure(high_time, needed, latch_close, sigma):
    """A stored 1 fails when its sense output reaches the latch after the latch has closed.

    needed is the time from the CLK rise at which the latch must see the sense output,
    latch_close the delay from the CLK fall to the latch closing.
    """
    if sigma <= 0:
        raise ModelError("the timing sigma must be positive")
    return gaussian_tail((high_time + latch_close - needed) / sigma)


def precharge_level(time, vdd, time_constant):
    """Sense node level after `time` of precharge from 0 V, V = VDD (1 - exp(-t / tau))."""
    if time_constant <= 0:
        raise ModelError("the precharge time constant must be positive")
    if time <= 0:
        return 0.0
    return vdd * (1 - math.exp(-time / time_constant))


def precharge_time_constant(time, level, vdd):
    """tau from one point of the precharge, tau = -t / ln(1 - V / VDD)."""
    if not 0 < level < vdd or time <= 0:
        raise ModelError("a precharge point must lie between 0 V and VDD at a positive time")
    return -time / math.log(1 - level / vdd)


def read_zero_failure(low_time, precharge_delay, vdd, time_constant, trip, sigma_volts):
    """A stored 0 after a 1 fails when precharge leaves the sense node below its trip point."""
    if sigma_volts <= 0:
        raise ModelError("the trip sigma must be positive")
    level = precharge_level(low_time - precharge_delay, vdd, time_constant)
    return gaussian_tail((level - trip) / sigma_volts)


def combined_failure(*rates):
    survive = 1.0
    for rate in rates:
        survive *= 1 - rate
    return 1 - survive


def shortest_time(rate, target, low, high):
    """Shortest time in [low, high] at which rate(time) <= target, by bisection (rate falls with time)."""
    if rate(high) > target:
        raise ModelError(f"the failure rate stays above {target:g} up to {high:g}")
    if rate(low) <= target:
        return low
    return bisect(lambda time: rate(time) > target, low, high, 100)[1]


# weak cell and margin screen

def inverse_current_line(strong_current, strong_time, weak_current, weak_time):
    """Sense-node time against 1/I_cell through a healthy and a weak cell, t = base + k / I."""
    if strong_current <= weak_current or weak_current <= 0:
        raise ModelError("the weak cell must carry less current than the healthy one")
    return fit_line([1 / strong_current, 1 / weak_current], [strong_time, weak_time])


def current_for_time(line, time):
    """Cell current at which the sense-node time of t = base + k / I reaches `time`."""
    base, per_inverse = line
    if per_inverse <= 0 or time <= base:
        raise ModelError("no cell current gives that time")
    return per_inverse / (time - base)


def time_for_current(line, current):
    base, per_inverse = line
    if current <= 0:
        raise ModelError("the cell current must be positive")
    return base + per_inverse / current


def screen_window(healthy_needed, weak_needed, latch_close, healthy_sigma, weak_sigma, rate):
    """CLK high times between which a healthy cell passes and a weak one fails, each with `rate` left.

    A margin read holds the right word when the latch closes after the sense output has
    reached it, so the high time must exceed needed - latch_close by z sigma for the
    healthy cell and fall short of it by z sigma for the weak one.
    """
    if healthy_sigma <= 0 or weak_sigma <= 0:
        raise ModelError("the timing sigmas of the screen must be positive")
    z = gaussian_tail_inverse(rate)
    return (healthy_needed - latch_close + z * healthy_sigma, weak_needed - latch_close - z * weak_sigma)


# threshold mismatch of the cell and the tree

KIT_PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)


def kit_parameter(text, name):
    """Value of one '.param name = value' line of a kit library."""
    values = [match.group(2) for match in map(KIT_PARAMETER.match, text.splitlines())
              if match and match.group(1).lower() == name.lower()]
    if len(values) != 1:
        raise ModelError(f"the kit library gives {name} {len(values)} times, not once")
    value = spice_number(values[0])
    if value <= 0:
        raise ModelError(f"{name} must be positive, not {values[0]}")
    return value


def threshold_sigma(coefficient, width, length):
    """sigma_VT = A_VT / sqrt(W L), with W L in um2 as the kit's mismatch library takes it."""
    if width <= 0 or length <= 0:
        raise ModelError("a device needs a positive width and length")
    return coefficient / math.sqrt(width * length * 1e12)


def mismatch_sigma(base_sigma, delays, z):
    """Timing sigma of a read with devices whose threshold, raised by z sigma, delays it by `delays`.

    The read time grows faster than linearly with a threshold, so the secant to z sigma
    gives each device at least its share at the tail that the screen is set for.
    """
    delays = list(delays)
    if z <= 0:
        raise ModelError("the tail must lie above the mean")
    if base_sigma < 0 or any(delay < 0 for delay in delays):
        raise ModelError("a raised threshold must not speed the read up")
    return math.sqrt(base_sigma ** 2 + sum((delay / z) ** 2 for delay in delays))


def bracket(points, target):
    """Shifts on either side of the first point whose time reaches `target` or that never finished.

    points are (shift, time) in rising shift, time None for a read that did not finish.
    """
    ordered = sorted(points, key=lambda point: point[0])
    for index, (shift, time) in enumerate(ordered):
        if time is None or time >= target:
            if index == 0:
                raise ModelError(f"the smallest shift, {shift:g} V, already reaches {target:g}")
            return ordered[index - 1], ordered[index]
    raise ModelError(f"no shift up to {ordered[-1][0]:g} V reaches {target:g}" if ordered else "no points")


def shift_for_time(points, target):
    """Threshold shift at which the read time reaches `target`, by a line between the bracketing points.

    Where the upper point never finished, the lower one is taken, which is the stronger cell.
    """
    (low, low_time), (high, high_time) = bracket(points, target)
    if high_time is None:
        return low
    return low + (high - low) * (target - low_time) / (high_time - low_time)


def weakest(shifts):
    """Smallest shift of a {temperature: shift} map, as (temperature, shift)."""
    if not shifts:
        raise ModelError("nothing to pick the weakest of")
    key = min(shifts, key=lambda k: shifts[k])
    return key, shifts[key]
