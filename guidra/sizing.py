import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import instances

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# kit constants
SLOPE = 1.6  # subthreshold slope factor of the lvt devices, gives gm/ID near 24 /V at 27 C
PAIR_MISMATCH = {  # V um, VGS difference of a pair over the root of one device's W L
    "nfet_01v8_lvt": 8.2e-3,
    "pfet_01v8_lvt": 15.4e-3,
    "nfet_01v8": 5.5e-3,
}
EARLY_PER_UM = {  # V/um, drain current over gds per um of L at the working drain voltage
    "nfet_01v8_lvt": 2.26,
    "pfet_01v8_lvt": 6.3,
}
GM_ID = {  # /V at the working current density, tt
    "second_stage": 11.5,
    "load_pmos": 8.6,
    "sink_nmos": 17.0,
}
RES_SHEET = 2000.0  # ohm/sq of res_xhigh_po
RES_SHORTEN = 0.0592  # um, the model's length correction
RES_NARROW = 0.056  # um, the model's width correction
RES_HEAD = 188.2  # ohm um, head resistance scale
RES_CROWDING = 0.0672  # width lost per um under 0.69 um
RES_CORNER = 0.15  # relative shift at the res corners
# body card (.model resbody, combined models_resistors.spice): tc1 = -1.47e-3 - 5e-7 rs about 25 C
RES_TC1 = -1.47e-3
RES_TC1_PER_OHM = -5e-7
RES_TC2 = 2.7e-6
RES_TNOM = 25.0
MIM_DENSITY = 2.00e-15  # F/um2
MIM_GROW = 0.15  # um, the model's growth of each plate side
CC_WIRING = 116e-15  # F between top and bottom net of one Cc branch, from the extracted cap_cc

# fixed figures of the plan's budget
LOAD_CAP = 2e-12
VOCM_LOAD = 1e-12
R2_POLE = 2.7e6
NETWORK_POLE = 4e6
FIRST_STAGE_CAP = 0.3e-12
BIAS_START = 1e-6
STARTUP_CHARGE = 0.3e-6  # A through the start-up stack once the bias runs


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typical"


LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "fdota.limits.toml"


def load_corners(path: Path = LIMITS) -> list[Corner]:
    with open(path, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return [Corner(c["name"], c["process"], c["temp"], c["vdd"], c.get("res", "typical")) for c in corners]


CORNERS = load_corners()
TT = next(corner for corner in CORNERS if corner.name == "tt")

# unit currents drawn from the bias: beta multiplier 2, nmos cascode bias 1, nmos mirror
# reference 1, pmos cascode bias 2, tail 4, cmfb tails 4, second stage 16
BIAS_UNITS = 2 + 1 + 1 + 2 + 4 + 4 + 16


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def res_shift(corner: str) -> float:
    return {"typical": 1.0, "high": 1 + RES_CORNER, "low": 1 - RES_CORNER}[corner]


def body_tc1(corner: str = "typical") -> float:
    """The card's tc1 at the sheet resistance of a res corner."""
    return RES_TC1 + RES_TC1_PER_OHM * RES_SHEET * res_shift(corner)


def body_drift(temp_c: float, corner: str = "typical") -> float:
    """Body resistance at temp_c over its value at tnom; ngspice leaves this out of the kit's body."""
    step = temp_c - RES_TNOM
    return 1 + body_tc1(corner) * step + RES_TC2 * step * step


def resistor_unit(width: float, length: float, temp_c: float = 27.0, corner: str = "typical") -> float:
    # the model narrows units under 0.69 um further, for current crowding
    weff = width - RES_NARROW - RES_CROWDING * max(0.69 - width, 0)
    body = RES_SHEET * (length - RES_SHORTEN) / weff * body_drift(temp_c, corner)
    return (body + 2 * RES_HEAD / (weff + 1.41)) * res_shift(corner)


def branch_resistance(name: str, branch: str, temp_c: float = 27.0, corner: str = "typical") -> float:
    array = instances.by_name(name)
    width = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}[array.width]
    unit = resistor_unit(width, array.l, temp_c, corner)
    found = next(b for b in array.branches if b.name == branch)
    return unit * found.units if found.joined == "series" else unit / found.units


def bias_current(corner: Corner = TT) -> float:
    """Beta multiplier in weak inversion: n Ut ln(4) across R_B."""
    r_bias = branch_resistance("res_bias", "rb", corner.temp, corner.res)
    return SLOPE * thermal_voltage(corner.temp) * math.log(4) / r_bias


def supply_current(corner: Corner = TT) -> float:
    upper = branch_resistance("res_vocm", "upper", corner.temp, corner.res)
    lower = branch_resistance("res_vocm", "lower", corner.temp, corner.res)
    return BIAS_UNITS * bias_current(corner) + corner.vdd / (upper + lower) + STARTUP_CHARGE


def feedback_factor() -> float:
    r1 = branch_resistance("fdota_rnet", "r1p")
    r2 = branch_resistance("fdota_rnet", "r2p")
    return r1 / (r1 + r2)


def compensation_cap() -> float:
    cap = instances.by_name("cap_cc")
    plate = MIM_DENSITY * (cap.w + MIM_GROW) * (cap.l + MIM_GROW)
    return cap.units("A") * plate + CC_WIRING


def first_stage_gm(corner: Corner = TT) -> float:
    return 2 * bias_current(corner) / (SLOPE * thermal_voltage(corner.temp))


def open_loop_gain_db(corner: Corner = TT) -> float:
    side = 2 * bias_current(corner)
    pair = instances.by_name("pair_nlvt_in")
    gds1 = side / (EARLY_PER_UM["nfet_01v8_lvt"] * pair.l)
    first = first_stage_gm(corner) / gds1
    sink = 8 * bias_current(corner)
    stage = instances.by_name("pair_plvt_cs")
    gm6 = GM_ID["second_stage"] * sink
    gds6 = sink / (EARLY_PER_UM["pfet_01v8_lvt"] * stage.l)
    load = branch_resistance("fdota_rnet", "r1p") + branch_resistance("fdota_rnet", "r2p")
    second = gm6 / (gds6 + 1 / load)
    return 20 * math.log10(first * second)


def crossover(corner: Corner = TT) -> float:
    return feedback_factor() * first_stage_gm(corner) / (2 * math.pi * compensation_cap())


def output_pole(corner: Corner = TT) -> float:
    gm6 = GM_ID["second_stage"] * 8 * bias_current(corner)
    return gm6 / (2 * math.pi * (LOAD_CAP + FIRST_STAGE_CAP))


def phase_margin_diff(corner: Corner = TT) -> float:
    """Nulling resistor near 1/gm6, so the right-half-plane zero is left out."""
    fc = crossover(corner)
    lag = sum(math.degrees(math.atan(fc / pole)) for pole in (output_pole(corner), R2_POLE, NETWORK_POLE))
    return 90 - lag


def offset_sigma() -> float:
    """Input-referred offset of the gain-10 stage: pair, fixed and controlled loads."""
    pair = instances.by_name("pair_nlvt_in")
    pair_sigma = PAIR_MISMATCH["nfet_01v8_lvt"] / math.sqrt(pair.w * pair.fingers * pair.l)
    gm1 = first_stage_gm()
    side = 2 * bias_current()
    loads = []
    for name, share in (("mirror_p_load", 0.5), ("mirror_p_cmfb", 0.5)):
        mirror = instances.by_name(name)
        units = mirror.units()["out1"]
        vt_sigma = PAIR_MISMATCH["pfet_01v8_lvt"] / math.sqrt(mirror.w * mirror.l * units)
        loads.append(GM_ID["load_pmos"] * vt_sigma * share * side / gm1)
    amplifier = math.sqrt(pair_sigma ** 2 + sum(v ** 2 for v in loads))
    beta = feedback_factor()
    return amplifier / beta / 10


def mirror_sigma(device: str, w: float, l: float, units: int, ref_units: int, gm_id: float) -> float:
    single = PAIR_MISMATCH[device] / math.sqrt(2) / math.sqrt(w * l)
    return gm_id * single * math.sqrt(1 / units + 1 / ref_units)


def cmfb_authority_needed(ratio_spread: float = 0.01, margin: float = 0.10) -> float:
    """Share of each side's current the cmfb must control: six sigma of the load-to-tail
    mismatch, plus the corner spread of the mirror ratios, plus a margin."""
    tail = instances.by_name("mirror_n_tail")
    pmos = instances.by_name("mirror_p_load")
    tail_sigma = mirror_sigma("nfet_01v8", tail.w, tail.l, tail.units()["out1"], tail.units()["ref"],
                              GM_ID["sink_nmos"])
    feed_sigma = mirror_sigma("pfet_01v8_lvt", pmos.w, pmos.l, pmos.units()["out3"], pmos.units()["ref"],
                              GM_ID["load_pmos"])
    fixed_sigma = mirror_sigma("pfet_01v8_lvt", pmos.w, pmos.l, pmos.units()["out4"], pmos.units()["ref"],
                               GM_ID["load_pmos"])
    half_tail = 2.0
    fixed = 1.0
    deviation = math.hypot(half_tail * math.hypot(tail_sigma, feed_sigma), fixed * fixed_sigma)
    return 6 * deviation / half_tail + ratio_spread + margin


def cmfb_authority() -> float:
    controlled = instances.by_name("mirror_p_cmfb")
    return controlled.ratios[0] * 2 / (controlled.ratios[0] * 2 + 1.0)


def startup_time(corner: Corner = TT) -> float:
    """Bias start, then the slower of the vocm divider and the differential settling."""
    upper = branch_resistance("res_vocm", "upper", corner.temp, corner.res)
    lower = branch_resistance("res_vocm", "lower", corner.temp, corner.res)
    vocm_tau = upper * lower / (upper + lower) * VOCM_LOAD
    vocm = vocm_tau * math.log(corner.vdd / 2 / 1e-3)
    differential = math.log(50e-3 / 1e-3) / (2 * math.pi * crossover(corner))
    return BIAS_START + max(vocm, differential)


def resistor_noise() -> float:
    """Input-referred density of R1 and R2 on both sides, V/rtHz at 27 C."""
    r1 = branch_resistance("fdota_rnet", "r1p")
    r2 = branch_resistance("fdota_rnet", "r2p")
    four_kt = 4 * BOLTZMANN * (27 + 273.15)
    return math.sqrt(2 * four_kt * r1 * (1 + r1 / r2))


def budget() -> dict:
    return {
        "bias_current_ua": bias_current() * 1e6,
        "supply_current_ua": supply_current() * 1e6,
        "gm1_us": first_stage_gm() * 1e6,
        "open_loop_gain_db": open_loop_gain_db(),
        "feedback_factor": feedback_factor(),
        "cc_pf": compensation_cap() * 1e12,
        "crossover_mhz": crossover() / 1e6,
        "output_pole_mhz": output_pole() / 1e6,
        "phase_margin_diff_deg": phase_margin_diff(),
        "offset_sigma_mv": offset_sigma() * 1e3,
        "cmfb_authority": cmfb_authority(),
        "cmfb_authority_needed": cmfb_authority_needed(),
        "startup_us": startup_time() * 1e6,
        "resistor_noise_nv": resistor_noise() * 1e9,
    }


if __name__ == "__main__":
    for key, value in budget().items():
        print(f"{key} = {value:.4g}")
