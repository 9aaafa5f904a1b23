"""Corners, simulator options and library settings for the characteriser.

Corners and the `[spice] options` come from the sign-off configuration and
the limits file it includes, so that the characteriser and sign-off simulate
alike.  The remaining settings are the library's own and live here once.
"""

import os
import tomllib


class ConfigError(Exception):
    pass


# Thresholds, as fractions of the supply.
DELAY_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8

# Table slews are full-swing ramp times: the 20 to 80 % time over 0.6.
SLEW_DERATE = 0.6

# Largest input and output transition of the library, ns.
MAX_TRANSITION = 1.5

# Grid points along each table axis, and the load range as a ratio.
GRID_POINTS = 7
LOAD_RANGE = 256

# Truncation error of the characteriser's transients, as tight as in
# sign-off's arc runs; the [spice] options come first and are not changed.
TRANSIENT_OPTIONS = "trtol=0.15 chgtol=1e-16"

# Supply and body ports: which rail each sits on.
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"


class Corner:
    def __init__(self, name, process, vdd, temp, liberty):
        self.name = name
        self.process = process
        self.vdd = float(vdd)
        self.temp = float(temp)
        self.liberty = liberty

    def library_name(self):
        return os.path.splitext(os.path.basename(self.liberty))[0]


def _read(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise ConfigError(f"no file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"cannot read {path}: {error}") from None


def load(path, root="."):
    """Corners and simulator options of a sign-off configuration and its includes."""
    merged = {"corner": [], "spice": {}}
    pending = [path]
    while pending:
        current = pending.pop()
        data = _read(os.path.join(root, current))
        include = data.get("include")
        if include:
            pending.extend([include] if isinstance(include, str) else include)
        merged["corner"].extend(data.get("corner", []))
        merged["spice"].update(data.get("spice", {}))

    if not merged["corner"]:
        raise ConfigError(f"{path} and its includes name no [[corner]]")
    options = merged["spice"].get("options")
    if not options:
        raise ConfigError(f"{path} and its includes set no [spice] options")

    corners = {}
    for entry in merged["corner"]:
        missing = [key for key in ("name", "process", "vdd", "temp", "lib") if key not in entry]
        if missing:
            raise ConfigError(f"corner {entry.get('name', '?')} has no {', '.join(missing)}")
        if len(entry["lib"]) != 1:
            raise ConfigError(f"corner {entry['name']} names {len(entry['lib'])} Liberty files, not one")
        corners[entry["name"]] = Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"], entry["lib"][0])
    return corners, options


def spec_limit(path, row, bound, root="."):
    """The `bound` ("max" or "min") of spec row `row` in a configuration and its includes."""
    pending = [path]
    while pending:
        data = _read(os.path.join(root, pending.pop()))
        include = data.get("include")
        if include:
            pending.extend([include] if isinstance(include, str) else include)
        for entry in data.get("spec", []):
            if entry.get("name") == row and bound in entry:
                return float(entry[bound])
    raise ConfigError(f"{path} and its includes have no spec row {row} with a {bound}")


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ConfigError("PDK_ROOT is not set")
    path = os.path.join(root, MODELS)
    if not os.path.isfile(path):
        raise ConfigError(f"no model library {path}")
    return path


def header(corner):
    """Model lines of a study's deck: sign-off's header when it runs the study, else the corner's section."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        try:
            with open(path) as handle:
                return handle.read().splitlines()
        except FileNotFoundError:
            raise ConfigError(f"no header {path} from sign-off") from None
    return model_section(corner.process) + [".options seed=1"]


def model_section(process, path=None):
    """The lines of the model library's section for `process`, with absolute includes.

    ngspice takes about 9 s to load a section through `.lib`, and 20 s more at
    each later `source` in the same session, so decks carry the section's
    own lines instead, as sign-off's decks do.
    """
    path = path or models()
    folder = os.path.dirname(os.path.abspath(path))
    lines, inside = [], False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".lib" and words[1] == process:
                inside = True
            elif len(words) == 2 and words[0].lower() == ".endl" and words[1] == process:
                if not lines:
                    raise ConfigError(f"{path}: section {process} is empty")
                return lines
            elif inside and words and words[0].lower() == ".include":
                target = line.split(None, 1)[1].strip().strip('"')
                lines.append(f'.include "{os.path.join(folder, target)}"')
            elif inside and words and not words[0].startswith("*"):
                lines.append(line.rstrip("\n"))
    raise ConfigError(f"{path} has no section {process}" if not inside else f"{path}: section {process} has no end")
