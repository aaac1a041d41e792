"""Corner headers for the project's own ngspice runs, written as the sign-off writes them."""

import os


class CornerError(ValueError):
    pass


def kit_root():
    """The kit's combined model folder under $PDK_ROOT, which must be set."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    path = os.path.join(root, "sky130A", "libs.tech", "combined")
    if not os.path.isdir(path):
        raise CornerError(f"PDK_ROOT={root} has no sky130A/libs.tech/combined")
    return path


CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, rescap="typical"),
    "ss": dict(process="ss", vdd=1.71, temp=100, rescap="high"),
    "ff": dict(process="ff", vdd=1.89, temp=-40, rescap="low"),
    "ss_lowr": dict(process="ss", vdd=1.71, temp=100, rescap="low"),
}

CONTINUOUS = [
    "models_global", "models_fet", "models_bjt", "models_diodes",
    "models_resistors", "models_capacitors",
]


def check(corner):
    if corner not in CORNERS:
        raise CornerError(f"unknown corner {corner!r}; the corners are {', '.join(CORNERS)}")
    return CORNERS[corner]


def header(corner, seed=1, mismatch=False):
    spec = check(corner)
    kit = kit_root()
    rescap = spec["rescap"]
    res_cap = f"res_{rescap}__cap_{rescap}"
    process = spec["process"]
    par = "nom" if rescap == "typical" else rescap
    lines = [
        f"* {corner}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{par}.spice",
        f".include {kit}/continuous/parameters_cap_{par}.spice",
    ] + [f".include {kit}/continuous/{name}.spice" for name in CONTINUOUS]
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/{res_cap}.spice",
        f".include {kit}/rescap/{res_cap}__lin.spice",
        f".option seed={seed}",
        f".temp {spec['temp']}",
        f".param vdd={spec['vdd']}",
    ]
    return "\n".join(lines) + "\n"
