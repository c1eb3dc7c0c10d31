#!/usr/bin/env python3
#------------------------------------------------------------------------------
# trim_post.py: trim steps, DNL, range and search error from trips
#------------------------------------------------------------------------------

import math
import os
import re
import sys

MEASURED = [0, 1, 2, 3, 4, 7, 8, 15]
TRIP = re.compile(r"^trip at code (-?\d+): (\S+) mV$")
SEARCH = re.compile(r"^search from (\S+) mV: code (-?\d+)$")


class Refusal(Exception):
    pass


class NoSearch(Refusal):
    pass


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise Refusal(f"cannot read '{line}'")
    if not math.isfinite(value):
        raise Refusal(f"cannot read '{line}'")
    return value


def read_log(path):
    if not os.path.isfile(path):
        raise Refusal(f"{path} does not exist")
    trips = {}
    searches = []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if line.startswith("trip at code"):
                if " beyond " in line:
                    raise Refusal(f"the trip point lies at an end of the whole search range: '{line}'")
                match = TRIP.match(line)
                if not match:
                    raise Refusal(f"cannot read '{line}'")
                trips[int(match.group(1))] = number(match.group(2), line)
            elif line.startswith("search from"):
                match = SEARCH.match(line)
                if not match:
                    raise Refusal(f"cannot read '{line}'")
                searches.append((number(match.group(1), line), int(match.group(2))))
    wanted = sorted(set(MEASURED + [-code for code in MEASURED]))
    missing = [code for code in wanted if code not in trips]
    if missing:
        raise Refusal(f"no trip point for code {', '.join(map(str, missing))}")
    return trips, searches


def is_sweep(trips):
    return all(code in trips for code in range(-15, 16))


# Shift of the trip point away from code zero, in the direction the code
# acts.  The local steps taken are 0 to 1, 1 to 2, 2 to 3 and the carries
# 3 to 4 and 7 to 8.  Every other step repeats one of these with more
# capacitance already on the node, which makes it smaller, and single-bit
# weights are not summed because they do not add at the carries.
STEPS = [(0, 1), (1, 2), (2, 3), (3, 4), (7, 8)]
SIDES = [(1, "p"), (-1, "n")]


def worst(values):
    return max(values, key=abs)


def evaluate(trips, searches):
    figures = {}
    steps = []
    dnls = []
    sweep_steps = []
    sweep_dnls = []
    ranges = []
    for sign, name in SIDES:
        shift = {code: sign * (trips[0] - trips[sign * code]) for code in range(16) if sign * code in trips}
        lsb = shift[15] / 15.0
        if lsb <= 0:
            raise Refusal(f"code {sign * 15} moves the trip point the wrong way")
        ranges.append(shift[15])
        figures[f"lsb_{name}_mv"] = lsb
        for bit in range(4):
            figures[f"weight_{name}{bit}_mv"] = shift[1 << bit]
        for first, second in STEPS:
            steps.append(shift[second] - shift[first])
            dnls.append(steps[-1] / lsb - 1.0)
        if is_sweep(trips):
            for code in range(15):
                sweep_steps.append(shift[code + 1] - shift[code])
                sweep_dnls.append(sweep_steps[-1] / lsb - 1.0)
    figures["step_max_mv"] = worst(steps)
    figures["dnl_lsb"] = worst(dnls)
    figures["range_mv"] = min(ranges)
    if sweep_steps:
        figures["step_sweep_max_mv"] = worst(sweep_steps)
        figures["dnl_sweep_lsb"] = worst(sweep_dnls)
    try:
        figures.update(search_figures(trips, searches))
    except NoSearch as problem:
        print(f"note: trim_post: {problem}, so the search error is left out")
    return figures


# An injection below the trip point at code zero is trimmed by positive
# codes.  A right search ends on the code whose trip point and that of the
# next code in the same direction enclose the injected level, and that
# step must have been measured.  Where it cannot be judged, the search
# error is left out and its row fails unmeasured, while the step figures
# still stand; the note must not read as an error, which would void them.
def search_figures(trips, searches):
    if not searches and is_sweep(trips):
        return {}
    figures = {}
    errors = []
    for injected, code in searches:
        sign, name = SIDES[0] if injected < trips[0] else SIDES[1]
        if f"search_code_{name}" in figures:
            raise NoSearch(f"two searches from the {name} side")
        enclosing = [magnitude for magnitude in range(15)
                     if sign * magnitude in trips and sign * (magnitude + 1) in trips
                     and sign * (trips[0] - trips[sign * magnitude]) <= sign * (trips[0] - injected)
                     < sign * (trips[0] - trips[sign * (magnitude + 1)])]
        if len(enclosing) != 1:
            raise NoSearch(f"no measured step encloses the injection at {injected} mV")
        figures[f"search_code_{name}"] = code
        errors.append(abs(code - sign * enclosing[0]))
    for _, name in SIDES:
        if f"search_code_{name}" not in figures:
            raise NoSearch(f"no search from the {name} side")
    figures["search_error_lsb"] = max(errors)
    return figures


def main(arguments):
    if len(arguments) > 1:
        path = arguments[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    else:
        raise Refusal("give the run log, or set SIGNOFF_DIR")
    for name, value in evaluate(*read_log(path)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except Refusal as problem:
        print(f"error: trim_post: {problem}", file=sys.stderr)
        sys.exit(1)
