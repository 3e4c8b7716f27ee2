import os
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"


class ParameterError(ValueError):
    """A generator was given parameters it can't draw."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_path(kit: str = KIT) -> Path:
    path = pdk_root() / kit
    if kit != KIT:
        raise ParameterError(f"kit '{kit}' is not supported, only {KIT}")
    if not (path / "libs.tech" / "magic").is_dir():
        raise ParameterError(f"kit '{kit}' is not installed under {pdk_root()}")
    return path


def check_kit(kit: str) -> None:
    if not (pdk_root() / kit).is_dir():
        raise ParameterError(f"kit '{kit}' is not installed under {pdk_root()}")
    kit_path(kit)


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


def mos_device(name: str, kit: str = KIT) -> MosDevice:
    check_kit(kit)
    if name not in MOS:
        raise ParameterError(f"unknown device '{name}', known: {', '.join(sorted(MOS))}")
    return MOS[name]
