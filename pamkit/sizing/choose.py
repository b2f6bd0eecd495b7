"""The point of the Pareto set that goes to the schematic, written to designs/ota.toml.

In the set with the margins the points that meet more of the stretch rows in the model come first, and then the
greatest least part of the margins. In the set at the limits, the greatest least part of the margins comes first.
In both, the lower supply current breaks a tie.
"""

import zipfile
from pathlib import Path

import numpy as np

from pamkit.sizing import explore, model

COMMAND = "pamkit size --choose"
SETS = (("", "the set with the margins"), ("limit_", "the set at the limits, since the set with the margins is empty"))


class ChooseError(RuntimeError):
    pass


def parts_of_margins(worst, limits, margins, space):
    """For each binding row and each working-state rule, how many of the row's margins each point is past its limit.

    A part of 1 meets the row with its whole margin, 0 meets it at the limit, and a negative part misses it.
    """
    return {name: past / margins[name] for name, past in explore.room(worst, limits, space).items()}


def ranked(worst, limits, margins, space):
    """Indices of the points, greatest least part of their margins first, the lower supply current first on a tie."""
    parts = parts_of_margins(worst, limits, margins, space)
    least = np.min(np.array(list(parts.values())), axis=0)
    if not least.size or not np.any(np.isfinite(least)):
        raise ChooseError("no point of the set has every figure")
    least = np.where(np.isfinite(least), least, -np.inf)
    return np.lexsort((np.asarray(worst["supply_current"], dtype=float), -least)), parts


def stretch_met(worst, limits):
    """How many of the stretch rows with a model figure each point meets in the model; a missing figure meets none."""
    count = 0
    for figure, side, limit in limits.stretch.values():
        values = np.asarray(worst[figure], dtype=float)
        count = count + ((values >= limit) if side == "min" else (values <= limit))
    return np.asarray(count, dtype=int)


def pick(worst, limits, margins, space):
    """Index of the point with the greatest least part of its margins, and its parts."""
    order, parts = ranked(worst, limits, margins, space)
    return int(order[0]), {name: float(values[order[0]]) for name, values in parts.items()}


def load(path):
    path = Path(path)
    try:
        with np.load(path) as data:
            return {name: data[name] for name in data.files}
    except FileNotFoundError:
        raise ChooseError(f"{path}: no such Pareto file; run pamkit size --explore first") from None
    except (OSError, ValueError, zipfile.BadZipFile) as error:
        raise ChooseError(f"{path}: not a readable Pareto file ({error})") from None


def input_common_mode(data, prefix):
    """The input common mode (V at the lowest supply) of each point of a set."""
    key = f"{prefix}input_common_mode"
    if key not in data:
        raise ChooseError(f"the Pareto file has no {key}; it was written before the input common mode was drawn")
    return data[key]


def ranking(data, limits, space):
    """The set (the one with the margins, else the one at the limits), its words, and its points ranked as by ranked()."""
    for prefix, words in SETS:
        key = f"{prefix}well_at_source"
        if key not in data:
            raise ChooseError(f"the Pareto file has no {key}")
        if data[key].size:
            worst = {}
            for name in explore.RANKED:
                if f"{prefix}worst_{name}" not in data:
                    raise ChooseError(f"the Pareto file has no {prefix}worst_{name}")
                worst[name] = data[f"{prefix}worst_{name}"]
            order, parts = ranked(worst, limits, space.margins, space)
            if not prefix:
                # among the points with the margins, those that meet more stretch rows in the model come first
                for figure, _, _ in limits.stretch.values():
                    if f"worst_{figure}" not in data:
                        raise ChooseError(f"the Pareto file has no worst_{figure}")
                    worst[figure] = data[f"worst_{figure}"]
                met = stretch_met(worst, limits)
                order = order[np.argsort(-met[order], kind="stable")]
            return prefix, words, order, parts
    raise ChooseError("both Pareto sets are empty")


def choose(data, limits, space):
    """The set, the index in it and the parts of the margins of the chosen point."""
    prefix, words, order, parts = ranking(data, limits, space)
    return prefix, words, int(order[0]), {name: float(values[order[0]]) for name, values in parts.items()}


def write(data, prefix, words, index, parts, path, made_by, space, limits):
    corners = [str(name) for name in data["corners"]]
    lines = [
        f"# written by {COMMAND} from build/sizing/pareto.npz at commit {made_by}, do not edit",
        f"# The point taken from {words}.",
    ]
    if prefix:
        lines += ["# It has the greatest least part of its margins over the binding rows and the working-state rules."]
    else:
        met = stretch_met({figure: data["worst_" + figure][index:index + 1] for figure, _, _ in limits.stretch.values()},
                          limits)
        lines += [f"# Of the points with every margin it meets the most stretch rows of {', '.join(limits.stretch)} in the",
                  f"# model ({int(met[0])}), and has the greatest least part of its margins among those."]
    lines += [
        "# Lengths in um, currents in A as the model sized them at tt and 27 C. fingers counts the parallel",
        "# columns of each device, and series the fingers in series in each column.",
        "",
        "[point]",
        f'set = "{"margins" if not prefix else "limits"}"',
        f"index = {index}",
        f"well_at_source = {'true' if bool(data[prefix + 'well_at_source'][index]) else 'false'}",
        f"input_common_mode = {float(input_common_mode(data, prefix)[index]):.4g}",
        f"supply = {space.vdd:g}",
        "",
        "# part of each margin by which the model's worst figure is past the row's limit",
        "[parts]",
    ]
    lines += [f"{name} = {value:.3f}" for name, value in parts.items()]
    lines += ["", "# the model's worst figure over the corners and supplies, and its corner", "[model]"]
    for name in explore.FIGURES:
        value = float(data[f"{prefix}worst_{name}"][index])
        corner = corners[int(data[f"{prefix}corner_{name}"][index])]
        lines.append(f'{name} = {{value = {value:.6g}, unit = "{explore.UNITS[name]}", corner = "{corner}"}}')
    for role in model.ROLES:
        lines += ["", f"[role.{role}]",
                  f"length = {float(data[f'{prefix}length_{role}'][index]):g}",
                  f"fingers = {int(data[f'{prefix}fingers_{role}'][index])}",
                  f"series = {int(data[f'{prefix}series_{role}'][index])}",
                  f"current = {float(data[f'{prefix}current_{role}'][index]):.6g}"]
        if f"{prefix}gm_id_{role}" in data:
            lines.append(f"gm_id = {float(data[f'{prefix}gm_id_{role}'][index]):.4g}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)
