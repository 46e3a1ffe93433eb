"""Figures for the sign-off log"""

import math
import re
import sys
import traceback

from eurypa.errors import MeasurementError

NAME = re.compile(r"[a-z_][a-z0-9_]*")


def line(name, value):
    """'name = value' with six significant digits."""
    if not NAME.fullmatch(name):
        raise ValueError(f"'{name}' is not a figure name")
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"the figure {name} is {value}, not a finite number")
    return f"{name} = {value:.6g}"


def show(name, value):
    print(line(name, value), flush=True)


def omit(names, reason):
    """Say on one line why figures are left out, in words that cannot be read as a figure."""
    reason = " ".join(str(reason).replace("=", " is ").split())
    print(f"not printed: {', '.join(names)}, because {reason}", flush=True)


def note(text):
    print("note: " + " ".join(str(text).replace("=", " is ").split()), flush=True)


def run(main, *arguments):
    """Run a post script's main; any exception ends it with a one-line reason and exit status 1."""
    try:
        main(*arguments)
    except Exception as error:
        place = traceback.extract_tb(error.__traceback__)[-1]
        reason = " ".join(str(error).split()) or type(error).__name__
        if not isinstance(error, MeasurementError):
            reason = f"{type(error).__name__}: {reason} ({place.filename}:{place.lineno})"
        print(f"error: {reason}", file=sys.stderr, flush=True)
        sys.exit(1)
