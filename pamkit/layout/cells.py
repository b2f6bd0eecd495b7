import tomllib
from pathlib import Path

from pamkit.layout import caps, primitives, ring

GENERATORS = {
    "pair": primitives.pair,
    "mirror": primitives.mirror,
    "finger_row": primitives.finger_row,
    "device_row": primitives.device_row,
    "cap_array": caps.cap_array,
    "guarded_row": ring.guarded_row,
}


def load(path):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    cells = table.get("cell")
    if not cells:
        raise ValueError(f"{path} lists no [[cell]]")
    return cells


def draw(entry):
    values = dict(entry)
    name = values.pop("name")
    generator = GENERATORS.get(values.pop("primitive", None))
    if generator is None:
        raise ValueError(f"cell {name}: unknown primitive {entry.get('primitive')}")
    return generator(name, **values)


def build(path, gds_folder=None, netlist_folder=None, only=None):
    source = Path(path)
    written = []
    for entry in load(source):
        if only and entry["name"] not in only:
            continue
        drawn = draw(entry)
        if gds_folder:
            target = Path(gds_folder) / f"{entry['name']}.gds"
            target.parent.mkdir(parents=True, exist_ok=True)
            drawn.canvas.write(target)
            written.append(target)
        if netlist_folder:
            target = Path(netlist_folder) / f"{entry['name']}.spice"
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(drawn.subckt.text(f"pamkit netlist from {source.as_posix()}"))
            written.append(target)
    return written
