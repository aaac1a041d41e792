"""Corner headers for the project's own ngspice runs, written as the sign-off writes them."""

import os

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")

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


def header(corner, seed=1, mismatch=False):
    spec = CORNERS[corner]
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
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{par}.spice",
        f".include {KIT}/continuous/parameters_cap_{par}.spice",
    ] + [f".include {KIT}/continuous/{name}.spice" for name in CONTINUOUS]
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/{res_cap}.spice",
        f".include {KIT}/rescap/{res_cap}__lin.spice",
        f".option seed={seed}",
        f".temp {spec['temp']}",
        f".param vdd={spec['vdd']}",
    ]
    return "\n".join(lines) + "\n"
