import re
from pathlib import Path

from pamkit import kit

# the threshold of each device moves by sw_mm / sqrt(l w mult) times a unit Gaussian, l and w in um
TERM = r"sw_mm_vth0_sky130_fd_pr__{name}\s*\*\s*mismatch_factor\s*\*\s*MC_MM_SWITCH\s*\*\s*AGAUSS\(0,1\.0,1\)\s*/\s*sqrt\(l\*w\*mult\)"
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
NATIVE = "nfet_03v3_nvt"


class MismatchError(RuntimeError):
    pass


def coefficients(library=None):
    """Threshold matching coefficient of each LVT device in V um, read from the kit's model library.

    Each device's own term in its delvto line is checked to scale as one over the square root of its
    gate area, since the offset of the model relies on it.
    """
    folder = Path(library or kit.model_library()).parent / "continuous"
    texts = {}
    for name in ("models_global.spice", "models_fet.spice"):
        path = folder / name
        if not path.is_file():
            raise MismatchError(f"{path}: no such model file")
        texts[name] = path.read_text(errors="replace")
    found = {}
    for key in DEVICES:
        name = kit.device(key).name.removeprefix("sky130_fd_pr__")
        value = re.search(rf"^\+\s*sw_mm_vth0_sky130_fd_pr__{name}\s*=\s*([0-9.eE+-]+)", texts["models_global.spice"], re.M)
        if value is None:
            raise MismatchError(f"{folder}/models_global.spice: no matching coefficient for {name}")
        subcircuit = re.search(rf"^\.subckt\s+sky130_fd_pr__{name}\s.*?^\.ends", texts["models_fet.spice"], re.M | re.S)
        if subcircuit is None or not re.search(TERM.format(name=name), subcircuit.group(0)):
            raise MismatchError(f"{folder}/models_fet.spice: the threshold of {name} does not scale as 1/sqrt(l w)")
        try:
            found[key] = float(value.group(1))
        except ValueError:
            raise MismatchError(f"{folder}/models_global.spice: {value.group(1)!r} is not a number") from None
    found[NATIVE] = native(folder, texts)
    return found


def native(folder, texts):
    """Gate-referred constant of the native device at the drawn finger width, in V um.

    Its threshold moves by a multiple of sw_mm / sqrt(l w mult) that grows at narrow widths
    (delvto = ... + m * swx_vth * (a * b / w + c)), so the constant is taken at one finger.
    """
    name = kit.device(NATIVE).name.removeprefix("sky130_fd_pr__")
    value = re.search(r"^\+\s*sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat\s*=\s*([0-9.eE+-]+)", texts["models_global.spice"], re.M)
    subcircuit = re.search(rf"^\.subckt\s+sky130_fd_pr__{name}\s.*?^\.ends", texts["models_fet.spice"], re.M | re.S)
    if value is None or subcircuit is None:
        raise MismatchError(f"{folder}: no matching coefficient for {name}")
    body = subcircuit.group(0)
    scaled = re.search(r"swx_vth\s*=\s*\{[^}\n]*" + TERM.format(name="nfet_01v8_nat"), body)
    form = re.search(r"delvto\s*=\s*\{[^}\n]*?([0-9.]+)\s*\*\s*swx_vth\s*\*\s*\(\s*([0-9.]+)\s*\*\s*([0-9.]+)\s*/\s*w\s*\+\s*([0-9.]+)\s*\)", body)
    if scaled is None or form is None:
        raise MismatchError(f"{folder}/models_fet.spice: the threshold of {name} does not scale as 1/sqrt(l w)")
    multiple, first, second, rest = (float(group) for group in form.groups())
    width = kit.device(NATIVE).finger_width / 1000
    return float(value.group(1)) * multiple * (first * second / width + rest)
