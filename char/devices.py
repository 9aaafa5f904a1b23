"""Restorers of extracted netlists found by their terminals, and copies with one resized or removed.

Magic renumbers the devices it extracts, so a study finds a restorer as the
one pfet from VPWR to a pass node gated by that node's inverted level.
"""


class DeviceError(Exception):
    pass


def find_restorer(text, node="x", gate="Y"):
    """Index and words of the one pfet line from VPWR to `node` gated by `gate`."""
    found = []
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if len(words) < 6 or words[0][0] not in "XxMm" or "pfet" not in words[5]:
            continue
        drain, gate_net, source = words[1:4]
        if gate_net == gate and {drain, source} == {node, "VPWR"}:
            found.append((index, words))
    if len(found) != 1:
        raise DeviceError(f"the netlist holds {len(found)} pfets from VPWR to {node} gated by {gate}, not one")
    return found[0]


def scale_restorer(text, width, node="x", gate="Y"):
    """The netlist with MREST's width set to the expression `width`.

    Its drain and source areas scale with the width, and their perimeters
    grow by twice the change, as for a single finger.
    """
    index, words = find_restorer(text, node, gate)
    values = {}
    for word in words[6:]:
        if "=" not in word:
            raise DeviceError(f"cannot read '{word}' on the restorer's line")
        key, value = word.split("=", 1)
        values[key.lower()] = float(value)
    if "w" not in values:
        raise DeviceError("the restorer's line has no w")
    drawn = values["w"]
    parts = words[:6] + [f"w={{{width}}}"]
    for key, value in values.items():
        if key in ("ad", "as"):
            parts.append(f"{key}={{{value} * ({width}) / {drawn}}}")
        elif key in ("pd", "ps"):
            parts.append(f"{key}={{{value} + 2 * (({width}) - {drawn})}}")
        elif key != "w":
            parts.append(f"{key}={value:g}")
    lines = text.splitlines()
    lines[index] = " ".join(parts)
    return "\n".join(lines) + "\n"


def remove_restorer(text, node="x", gate="Y"):
    index, _ = find_restorer(text, node, gate)
    lines = text.splitlines()
    del lines[index]
    return "\n".join(lines) + "\n"
