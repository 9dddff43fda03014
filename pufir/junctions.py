"""Junction areas and perimeters of a device as drawn, for the netlists' asej, adej, psej and pdej."""

import math
import re

# One fin's diffusion is 27 nm wide and 54 nm long (a contacted gate pitch).
FIN_AREA = 1.46e-15
FIN_PERIMETER = 1.08e-7
FINGER_FINS = 8
JUNCTION_KEYS = ("asej", "adej", "psej", "pdej")


def fingers(fins):
    """An even number of fingers of at most eight fins, or one finger for a one-fin device."""
    fins = _positive(fins)
    return 1 if fins <= 1 else 2 * math.ceil(fins / (2 * FINGER_FINS))


def drain_fins(fins):
    """Fins' worth of drain diffusion: the drains sit between fingers, each shared by two."""
    fins = _positive(fins)
    return max(fins / 2, 1.0)


def source_fins(fins):
    """Fins' worth of source diffusion: the inner ones shared, the two at the ends not."""
    fins = _positive(fins)
    return fins if fins <= 1 else fins / 2 + fins / fingers(fins)


def _positive(fins):
    fins = float(fins)
    if not math.isfinite(fins) or fins < 1:
        raise ValueError(f"a device needs at least one fin, not {fins}")
    return fins


def _number(value):
    return f"{value:.6g}"


def junction_text(fins):
    """The four junction parameters of a device line for a fin count or a parameter expression.

    For an expression the same rule is written for the simulator: max() for the drain and ceil() for
    the number of fingers, which give the one-fin device its single finger too."""
    if isinstance(fins, (int, float)):
        source, drain = _number(source_fins(fins)), _number(drain_fins(fins))
    else:
        expression = fins.strip().strip("{}")
        if not re.fullmatch(r"[\w*+/(). ]+", expression):
            raise ValueError(f"unreadable fin expression {fins!r}")
        term = expression if re.fullmatch(r"\w+", expression) else f"({expression})"
        source = f"({term}/2+{term}/(2*ceil({term}/{2 * FINGER_FINS})))"
        drain = f"max({term}/2,1)"
    return (f"asej={{{source}*{FIN_AREA}}} adej={{{drain}*{FIN_AREA}}} "
            f"psej={{{source}*{FIN_PERIMETER}}} pdej={{{drain}*{FIN_PERIMETER}}}")


def one_finger_text(fins):
    """Junctions of a device drawn as a single finger: a whole diffusion on either side, the form of
    a switch between the two sides of a differential node, where both must carry the same."""
    if isinstance(fins, (int, float)):
        _positive(fins)
        value = _number(fins)
    else:
        value = fins.strip().strip("{}")
    return (f"asej={{{value}*{FIN_AREA}}} adej={{{value}*{FIN_AREA}}} "
            f"psej={{{value}*{FIN_PERIMETER}}} pdej={{{value}*{FIN_PERIMETER}}}")


def fins_of(line):
    """A device line's fin count (int) or expression (str)."""
    found = re.search(r"\bnfin=(\{[^}]*\}|\S+)", line, re.IGNORECASE)
    if not found:
        raise ValueError(f"no nfin on the device line: {line}")
    value = found.group(1).strip("{}")
    return int(value) if value.isdigit() else value


def follows_rule(line):
    """True if the device line carries the rule's junctions or those of a single finger."""
    one = redrawn(line).replace(junction_text(fins_of(line)), one_finger_text(fins_of(line)))
    return line == redrawn(line) or line == one


def redrawn(line):
    """The device line with its four junction parameters set by the rule, in their place."""
    words = line.split()
    places = [index for index, word in enumerate(words) if word.split("=", 1)[0].lower() in JUNCTION_KEYS]
    if len(places) != len(JUNCTION_KEYS):
        raise ValueError(f"the device line needs each of {JUNCTION_KEYS} once: {line}")
    kept = [word for index, word in enumerate(words) if index not in places]
    return " ".join(kept[:places[0]] + [junction_text(fins_of(line))] + kept[places[0]:])
