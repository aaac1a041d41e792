"""Training on the model: rx_ctrl in Icarus finds the offset and h1 codes for a corner's lane."""

import json
from pathlib import Path

from model.link import LATCHES, Lane
from tb import rtl


class TrainingError(RuntimeError):
    pass


def find_codes(params: dict, folder: str, seed: int = 1) -> dict:
    """Run reset, calibration, the host's PRBS7, the h1 search and mission on the model.

    Returns the codes rx_ctrl drives at the end (`off_ep`, `off_en`, `off_op`, `off_on`,
    `h1`), its `flags`, the `errors` counted in mission and the final `state`.
    """
    try:
        Lane.from_params(params, seed=seed)
    except ValueError as error:
        raise TrainingError(f"lane parameters rejected: {error}") from None

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    config = {"lane": params, "seed": seed}
    try:
        runner = rtl.build(folder, "tb_top")
        _, path = rtl.run(runner, folder, "tb_top", "startup", "train",
                          {"LOGIC_CONFIG": json.dumps(config)}, seed=seed)
    except rtl.SimulationError as error:
        raise TrainingError(f"training simulation failed: {error}") from None
    if not path.is_file():
        raise TrainingError(f"training simulation wrote no result; see {path.parent / 'sim.log'}")
    result = json.loads(path.read_text())

    for time_us, state, codes in result["states"]:
        offsets = " ".join(f"{name} {codes['off_' + name]:+d}" for name in LATCHES)
        print(f"train: {state:<12} from {time_us:8.3f} us  {offsets}  h1 {codes['h1']}")
    flags = {name: value for name, value in result["flags"].items()}
    raised = [name for name, value in flags.items() if value]
    print(f"train: ended in {result['state']}, errors {result['errors']}, "
          f"flags {raised or 'none'}")

    found = {f"off_{name}": int(result["codes"][f"off_{name}"]) for name in LATCHES}
    found["h1"] = int(result["h1"])
    found["flags"] = flags
    found["errors"] = int(result["errors"])
    found["state"] = result["state"]
    return found
