"""Figures printed by the benches"""

import re

LINE = re.compile(r"^(\w+) = (\S+)$")


def figures(text):
    """Every `name = number` line by its exact name; a name printed twice is refused."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise AssertionError(f"{name} is printed twice")
        found[name] = float(value)
    return found
