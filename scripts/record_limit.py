#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# record_limit.py    Hold one figure of a record to its limit
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys

FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)\Z")


class LimitError(Exception):
    pass


def read_figure(path, name):
    """The value of the one 'name = number' line of a record.

    Comment lines start with '#', and every other line must be a figure.
    """
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle]
    except OSError as error:
        raise LimitError("cannot read %s: %s" % (path, error))
    values = []
    for line in lines:
        if not line or line.startswith("#"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise LimitError("unparsed line in %s: %s" % (path, line))
        if match.group(1) == name:
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise LimitError("unparsed value of %s in %s: %s" % (name, path, match.group(2)))
    if len(values) != 1:
        raise LimitError("%s is given %d times in %s" % (name, len(values), path))
    if not math.isfinite(values[0]):
        raise LimitError("%s is not finite in %s" % (name, path))
    return values[0]


def check(path, name, largest):
    value = read_figure(path, name)
    if not value <= largest:
        raise LimitError("%s = %g, more than %g" % (name, value, largest))
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold a record's figure to a largest value")
    parser.add_argument("record")
    parser.add_argument("name")
    parser.add_argument("--max", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        value = check(args.record, args.name, args.max)
    except LimitError as error:
        print("record_limit.py: %s" % error, file=sys.stderr)
        return 1
    print("%s = %g, at most %g" % (args.name, value, args.max))
    return 0


if __name__ == "__main__":
    sys.exit(main())
