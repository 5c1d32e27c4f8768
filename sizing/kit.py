import os
from dataclasses import dataclass
from pathlib import Path

from . import SizingError


@dataclass(frozen=True)
class Corner:
    name: str
    fet: str
    rescap: str
    vdd: float
    temp: float
    sweep: str = ""

    @property
    def sweep_set(self):
        """Name of the device sweeps that serve this corner (the supply does not enter them)."""
        return self.sweep or self.name


# Same model sets as the sign-off corners, with the temperatures that the sizing report needs
CORNERS = {
    "tt": Corner("tt", "tt", "res_typical__cap_typical", 1.8, 27.0),
    "tt_hot": Corner("tt_hot", "tt", "res_typical__cap_typical", 1.8, 85.0),
    "fast_cold": Corner("fast_cold", "ff", "res_low__cap_low", 1.98, -40.0),
    "fast_hot": Corner("fast_hot", "ff", "res_low__cap_low", 1.98, 85.0),
    "slow_cold": Corner("slow_cold", "ss", "res_high__cap_high", 1.62, -40.0),
    "slow_hot": Corner("slow_hot", "ss", "res_high__cap_high", 1.62, 85.0),

    # crossings at 1.62 V, where the stack under A has the least room
    "ss_low_cold": Corner("ss_low_cold", "ss", "res_low__cap_low", 1.62, -40.0),
    "ss_low_hot": Corner("ss_low_hot", "ss", "res_low__cap_low", 1.62, 85.0),
    "ff_high_cold": Corner("ff_high_cold", "ff", "res_high__cap_high", 1.62, -40.0),
    "ff_high_hot": Corner("ff_high_hot", "ff", "res_high__cap_high", 1.62, 85.0),
    "ff_low_cold": Corner("ff_low_cold", "ff", "res_low__cap_low", 1.62, -40.0, "fast_cold"),
    "ff_low_hot": Corner("ff_low_hot", "ff", "res_low__cap_low", 1.62, 85.0, "fast_hot"),
}

SWEEP_SETS = tuple(name for name, corner in CORNERS.items() if corner.sweep_set == name)

# the ngspice settings of the sign-off runs, so that sweeps see the same model evaluation
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n"
             "set numdgt=10\n")

PARAMETER_SETS = {
    "res_typical": "parameters_res_nom", "res_low": "parameters_res_low",
    "res_high": "parameters_res_high", "cap_typical": "parameters_cap_nom",
    "cap_low": "parameters_cap_low", "cap_high": "parameters_cap_high",
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SizingError(f"no combined SKY130 models under {combined}")
    return combined


def model_header(corner):
    combined = pdk_root()
    continuous = combined / "continuous"
    res, cap = corner.rescap.split("__")
    lines = [
        f"* {corner.fet}, {corner.rescap}, {corner.vdd} V, {corner.temp:g} C",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{corner.fet}.spice",
        f".include {continuous}/{PARAMETER_SETS[res]}.spice",
        f".include {continuous}/{PARAMETER_SETS[cap]}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{corner.fet}.spice",
        f".include {combined}/corners/{corner.fet}/specialized_cells.spice",
        f".include {combined}/rescap/{corner.rescap}.spice",
        f".include {combined}/rescap/{corner.rescap}__lin.spice",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    return "\n".join(lines) + "\n"
