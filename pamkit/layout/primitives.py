import functools

from pamkit.layout.array import FingerArray, Row
from pamkit.layout.canvas import LayoutError

ROW_FINGERS = 48
MOST_ROWS = 4


def unit_row(pattern, nets):
    """Two fingers a unit, drain in the middle and sources shared with the next unit."""
    diffusions, gates = [nets[pattern[0]][0]], []
    for letter in pattern:
        source, drain, gate = nets[letter]
        if source != diffusions[-1]:
            raise LayoutError("units in one row must share their source")
        diffusions += [drain, source]
        gates += [gate, gate]
    return Row(diffusions, gates)


def symmetric(count_a, count_b):
    """A row of units of A and B that is mirror-symmetric about its centre."""
    if count_a % 2 and count_b % 2:
        raise LayoutError("odd counts of both devices have no symmetric row")
    middle = ""
    if count_a % 2:
        middle, count_a = "A", count_a - 1
    elif count_b % 2:
        middle, count_b = "B", count_b - 1
    half_a, half_b = count_a // 2, count_b // 2
    half = ""
    for index in range(half_a + half_b):
        placed_a = round((index + 1) * half_a / (half_a + half_b))
        half += "A" if placed_a > half.count("A") else "B"
    return half + middle + half[::-1]


def finger_row(name, device, length, diffusions, gates, ports, body, width=None):
    """One row with the net of every diffusion and gate given, left to right, and a dummy at each end."""
    return FingerArray(name, device, length, [Row(list(diffusions), list(gates))], ports, body, width).build()


def device_row(name, device, length, fingers, width=None, ports=("d", "g", "s", "b")):
    """One device in a row of two-finger units."""
    if fingers % 2:
        raise LayoutError("a device row is drawn in units of two fingers")
    drain, gate, source, body = ports
    row = unit_row("A" * (fingers // 2), {"A": (source, drain, gate)})
    return FingerArray(name, device, length, [row], ports, body, width).build()


def pair_rows(fingers, rows, ports):
    """ABBA and BAAB rows of two-finger units of a common-centroid pair."""
    drain_a, drain_b, gate_a, gate_b, source, _ = ports
    units = fingers // 2
    if fingers % 2 or rows % 2 or units % rows:
        raise LayoutError("a pair needs an even number of rows and two-finger units spread evenly over them")
    per_row = units // rows
    base = "ABBA" * (per_row // 2) + "AB" * (per_row % 2)
    swapped = base.translate(str.maketrans("AB", "BA"))
    nets = {"A": (source, drain_a, gate_a), "B": (source, drain_b, gate_b)}
    return [unit_row(base if index % 2 == 0 else swapped, nets) for index in range(rows)]


def pair(name, device, length, fingers, rows=2, width=None, ports=("d1", "d2", "g1", "g2", "s", "b")):
    """Common-centroid pair: ABBA and BAAB rows of two-finger units."""
    drain_a, drain_b, gate_a, gate_b = ports[:4]
    mirror = {drain_a: drain_b, drain_b: drain_a, gate_a: gate_b, gate_b: gate_a}
    return FingerArray(name, device, length, pair_rows(fingers, rows, ports), ports, ports[5], width, mirror).build()


def column_rows(fingers, series, spread=False):
    """Rows of a device drawn as columns of series fingers, each column sharing its ends with the next.

    At most MOST_ROWS rows, each of whole columns and an even count of them, so that every row starts on a source.
    A spread device takes MOST_ROWS rows however few its fingers, so that its trunks are as short as they can be.
    """
    if fingers < 1 or series < 1:
        raise LayoutError(f"{fingers} columns of {series} fingers in series is no device")
    diffusions, gates, internal = ["s"], [], 0
    for column in range(fingers):
        for _ in range(series - 1):
            internal += 1
            diffusions.append(f"n{internal}")
        diffusions.append("d" if column % 2 == 0 else "s")
        gates += ["g"] * series
    rows, start = [], 0
    columns = -(-fingers // MOST_ROWS) if spread else max(ROW_FINGERS // series, -(-fingers // MOST_ROWS))
    per_row = series * max(2, columns + columns % 2)
    while start < len(gates):
        stop = min(start + per_row, len(gates))
        rows.append(Row(diffusions[start:stop + 1], gates[start:stop]))
        start = stop
    return rows


def columns(name, device, length, fingers, series=1, width=None, ports=("d", "g", "s", "b"), spread=False):
    """One device as rows of columns of series fingers."""
    return FingerArray(name, device, length, column_rows(fingers, series, spread), ports, ports[3], width).build()


@functools.lru_cache(maxsize=None)
def fits(device, length, fingers, series=1, matched=False, spread=False):
    """True where the generators draw the device, as a common-centroid pair of fingers a side when matched.

    The checks are the generators' own, made before anything is drawn: fingers, rows and tap distance.
    """
    try:
        if matched:
            ports = ("d1", "d2", "g1", "g2", "s", "b")
            rows = pair_rows(fingers, 2, ports)
        else:
            ports = ("d", "g", "s", "b")
            rows = column_rows(fingers, series, spread)
        FingerArray("fits", device, length, rows, ports, "b").plan()
    except LayoutError:
        return False
    return True


def mirror(name, device, length, reference, output, width=None, ports=("ref", "out", "s", "b")):
    """Interdigitated mirror: reference and output units in one symmetric row, gates on one strap."""
    ref, out, source, body = ports
    pattern = symmetric(reference, output)
    nets = {"A": (source, ref, ref), "B": (source, out, ref)}
    return FingerArray(name, device, length, [unit_row(pattern, nets)], ports, body, width).build()
