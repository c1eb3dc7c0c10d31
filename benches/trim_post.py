#!/usr/bin/env python3
#------------------------------------------------------------------------------
# trim_post.py: trim steps, DNL and range from trip points
#------------------------------------------------------------------------------

import os
import re
import sys

MEASURED = [0, 1, 2, 3, 4, 7, 8, 15]
LINE = re.compile(r"^trip at code (-?\d+): (\S+) mV\s*$")


class Refusal(Exception):
    pass


def read_trips(path):
    if not os.path.isfile(path):
        raise Refusal(f"{path} does not exist")
    trips = {}
    with open(path) as handle:
        for line in handle:
            if not line.startswith("trip at code"):
                continue
            match = LINE.match(line.strip())
            if not match:
                raise Refusal(f"cannot read '{line.strip()}'")
            try:
                value = float(match.group(2))
            except ValueError:
                raise Refusal(f"cannot read '{line.strip()}'")
            if value != value or abs(value) == float("inf"):
                raise Refusal(f"cannot read '{line.strip()}'")
            trips[int(match.group(1))] = value
    wanted = sorted(set(MEASURED + [-code for code in MEASURED]))
    missing = [code for code in wanted if code not in trips]
    if missing:
        raise Refusal(f"no trip point for code {', '.join(map(str, missing))}")
    return trips


# Shift of the trip point away from code zero, in the direction the code
# acts.  The local steps taken are 0 to 1, 1 to 2, 2 to 3 and the carries
# 3 to 4 and 7 to 8.  Every other step repeats one of these with more
# capacitance already on the node, which makes it smaller, and single-bit
# weights are not summed because they do not add at the carries.
STEPS = [(0, 1), (1, 2), (2, 3), (3, 4), (7, 8)]


def evaluate(trips):
    figures = {}
    worst_step = None
    worst_dnl = None
    ranges = []
    for sign, name in [(1, "p"), (-1, "n")]:
        shift = {code: sign * (trips[0] - trips[sign * code]) for code in MEASURED}
        lsb = shift[15] / 15.0
        if lsb <= 0:
            raise Refusal(f"code {sign * 15} moves the trip point the wrong way")
        ranges.append(shift[15])
        figures[f"lsb_{name}_mv"] = lsb
        for bit in range(4):
            figures[f"weight_{name}{bit}_mv"] = shift[1 << bit]
        for first, second in STEPS:
            step = shift[second] - shift[first]
            dnl = step / lsb - 1.0
            if worst_step is None or abs(step) > abs(worst_step):
                worst_step = step
            if worst_dnl is None or abs(dnl) > abs(worst_dnl):
                worst_dnl = dnl
    figures["step_max_mv"] = worst_step
    figures["dnl_lsb"] = worst_dnl
    figures["range_mv"] = min(ranges)
    return figures


def main(arguments):
    if len(arguments) > 1:
        path = arguments[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    else:
        raise Refusal("give the run log, or set SIGNOFF_DIR")
    for name, value in evaluate(read_trips(path)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except Refusal as problem:
        print(f"error: trim_post: {problem}", file=sys.stderr)
        sys.exit(1)
