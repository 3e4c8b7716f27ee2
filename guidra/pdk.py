import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"

# every length and width lies on the kit's manufacturing grid
GRID = 0.005
GRID_NM = 5

# the upper bounds of every primitive keep one cell under this area (0.25 mm2)
MAX_CELL_AREA_UM2 = 250_000.0

NAME_PATTERN = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
NAME_MAX_LENGTH = 64
NAME_RULE = f"letters, digits and underscores, starting with a letter, at most {NAME_MAX_LENGTH} characters"


class ParameterError(ValueError):
    """A generator was given parameters it can't draw."""

    def __init__(self, cell, parameter: str, value, allowed: str, problem: str):
        self.cell = cell
        self.parameter = parameter
        self.value = value
        self.allowed = allowed
        self.problem = problem
        where = f"{cell}: " if cell else ""
        super().__init__(f"{where}{problem}; {parameter} takes {allowed}")


# checks shared by every primitive
def check_name(cell, parameter: str, value, label: str | None = None, reserved=()) -> str:
    """A cell, branch or net name, which also becomes a file name and a SPICE name."""
    label = label or parameter
    if not isinstance(value, str) or len(value) > NAME_MAX_LENGTH or not NAME_PATTERN.fullmatch(value):
        raise ParameterError(cell, parameter, value, NAME_RULE, f"{label} {value!r} is not a valid name")
    if value in reserved:
        raise ParameterError(cell, parameter, value, f"{NAME_RULE}, other than {', '.join(sorted(reserved))}",
                             f"{label} {value!r} is reserved")
    return value


def on_grid(value, step: float = GRID) -> bool:
    """Whether a length in um lies on the grid (or a coarser step), within what a decimal written as a
    float loses."""
    return abs(value - round(value / step) * step) <= 1e-9


def check_number(cell, parameter: str, value, low=None, high=None, integer: bool = False, unit: str = "",
                 label: str | None = None, kit_low: bool = False, kit_high: bool = False, grid: bool = False):
    """Type, finiteness, grid and range of one number.

    An int field takes only int, and a float field int or float; bool is neither. The label is the
    text before the value in the message, "W =" for example. Without bounds only the type and the grid
    are checked.
    """
    label = label or f"{parameter} ="
    kind = "an int" if integer else "a number"
    allowed = kind if low is None else f"{kind} from {low} to {high}{unit}"
    if grid:
        allowed += f" on the {GRID_NM} nm grid"
    wanted = int if integer else (int, float)
    if isinstance(value, bool) or not isinstance(value, wanted):
        raise ParameterError(cell, parameter, value, allowed, f"{label} {value!r} is not {kind}")
    if not math.isfinite(value):
        raise ParameterError(cell, parameter, value, allowed, f"{label} {value!r} is not finite")
    if grid and not on_grid(value):
        raise ParameterError(cell, parameter, value, allowed,
                             f"{label} {value}{unit} is off the {GRID_NM} nm grid")
    if low is None or low <= value <= high:
        return value
    if kit_low and kit_high:
        problem = f"is outside the kit's {low} to {high}{unit}"
    elif value < low:
        problem = f"is under the {'kit ' if kit_low else ''}minimum {low}{unit}"
    else:
        problem = f"is over the {'kit ' if kit_high else ''}maximum {high}{unit}"
    raise ParameterError(cell, parameter, value, allowed, f"{label} {value}{unit} {problem}")


def check_length(cell, parameter: str, value, low=None, high=None, label: str | None = None,
                 kit_low: bool = False, kit_high: bool = False):
    """A length or width in um. The layout is drawn on the grid and the schematic takes the value as given,
    so an off-grid value would make the two differ."""
    return check_number(cell, parameter, value, low, high, unit=" um", label=label, kit_low=kit_low,
                        kit_high=kit_high, grid=True)


def check_choice(cell, parameter: str, value, choices, label: str | None = None) -> str:
    """A string that picks one of the kit's devices, sizes or kinds."""
    label = label or parameter
    allowed = "one of " + ", ".join(choices)
    if not isinstance(value, str):
        raise ParameterError(cell, parameter, value, allowed, f"{label} {value!r} is not a string")
    if value not in choices:
        raise ParameterError(cell, parameter, value, allowed, f"unknown {label} {value!r}")
    return value


def check_flag(cell, parameter: str, value) -> bool:
    if not isinstance(value, bool):
        raise ParameterError(cell, parameter, value, "True or False", f"{parameter} = {value!r} is not True or False")
    return value


def check_tuple(cell, parameter: str, value, low: int, high: int, item: str) -> tuple:
    """A tuple and its length; the items are checked by the caller."""
    allowed = f"a tuple of {low} to {high} {item}s" if low != high else f"a tuple of {low} {item}s"
    if not isinstance(value, tuple):
        raise ParameterError(cell, parameter, value, allowed, f"{parameter} {value!r} is not a tuple")
    if not low <= len(value) <= high:
        raise ParameterError(cell, parameter, value, allowed, f"{parameter} {value!r} holds {len(value)} {item}s")
    return value


# kit
def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def check_kit(kit, cell=None) -> Path:
    root = pdk_root()
    allowed = f"{KIT}, installed under PDK_ROOT ({root})"
    if not isinstance(kit, str):
        raise ParameterError(cell, "kit", kit, allowed, f"kit {kit!r} is not a string")
    path = root / kit
    if not kit or not path.is_dir():
        raise ParameterError(cell, "kit", kit, allowed, f"kit {kit!r} is not installed under {root}")
    if kit != KIT:
        raise ParameterError(cell, "kit", kit, allowed, f"kit {kit!r} is not supported")
    if not (path / "libs.tech" / "magic").is_dir():
        raise ParameterError(cell, "kit", kit, allowed, f"kit {kit!r} under {root} has no Magic setup")
    return path


def kit_path(kit: str = KIT) -> Path:
    return check_kit(kit)


# gds layer numbers
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
}

LABEL_DATATYPE = 5
PIN_DATATYPE = 16

# implant and well layers that the parent spreads over a row of devices
COVER_LAYERS = ("nsdm", "psdm", "lvtn", "hvtp", "nwell")


@dataclass(frozen=True)
class MosDevice:
    name: str
    polarity: str
    wmin: float
    lmin: float

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__{self.name}"


MOS = {
    "nfet_01v8": MosDevice("nfet_01v8", "n", 0.42, 0.15),
    "nfet_01v8_lvt": MosDevice("nfet_01v8_lvt", "n", 0.42, 0.15),
    "pfet_01v8": MosDevice("pfet_01v8", "p", 0.42, 0.15),
    "pfet_01v8_lvt": MosDevice("pfet_01v8_lvt", "p", 0.42, 0.35),
}

# the models are binned up to 100 um; a finger is held smaller so a full pair or mirror fits
# under MAX_CELL_AREA_UM2
MOS_W_MAX = 50.0
MOS_L_MAX = 20.0

# names that the generators give the kit's device bodies, which a cell must not take
BODY_PREFIXES = ("sky130_", *(f"{name}_w" for name in MOS), "res_xhigh_po_", "cap_mim_m3_1_", "pnp_05v5_")


def check_cell_name(value) -> str:
    check_name(None, "name", value, "cell name")
    if value.startswith(BODY_PREFIXES):
        raise ParameterError(None, "name", value, f"{NAME_RULE}, not starting with {', '.join(BODY_PREFIXES)}",
                             f"cell name {value!r} is taken by the kit's device bodies")
    return value


def mos_device(name, kit: str = KIT, cell=None) -> MosDevice:
    check_kit(kit, cell)
    return MOS[check_choice(cell, "device", name, tuple(MOS), "device")]
