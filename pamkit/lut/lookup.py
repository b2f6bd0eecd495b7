import itertools
from dataclasses import dataclass

import numpy as np

METHODS = ("hermite", "pchip", "linear")
OUTSIDE = ("raise", "nan")
VOLTAGES = ("vgs", "vds", "vsb")
CONDUCTANCES = ("id", "gm", "gds", "gmb")

# axes of the precomputed VGS tables
GM_ID_AXIS = np.round(np.arange(1.0, 40.0 + 1e-9, 0.5), 6)
LN_JD_STEP = 0.25
SAMPLES = 16
NEWTON_STEPS = 40

# newton steps of a VGS lookup on the ln ID interpolant, each at most 50 mV
REFINE_STEPS = 8
REFINE_LIMIT = 0.05
REFINE_TOLERANCE = 1e-9

CORNERS = tuple(itertools.product((0, 1), repeat=3))
# points gathered at once
CHUNK = 1 << 13
TOLERANCE = 1e-9


class QueryError(ValueError):
    pass


@dataclass
class Cell:
    lower: np.ndarray
    upper: np.ndarray
    position: np.ndarray
    step: np.ndarray
    beyond: np.ndarray

    def take(self, index):
        return Cell(self.lower[index], self.upper[index], self.position[index], self.step[index], self.beyond[index])


def hermite(t, h, order=2):
    """Cubic Hermite weights of (y0, d0, y1, d1), then of the derivatives up to the given order (at most 2)."""
    t2 = t * t
    t3 = t2 * t
    weights = [[2 * t3 - 3 * t2 + 1, h * (t3 - 2 * t2 + t), 3 * t2 - 2 * t3, h * (t3 - t2)]]
    if order > 0:
        weights.append([(6 * t2 - 6 * t) / h, 3 * t2 - 4 * t + 1, (6 * t - 6 * t2) / h, 3 * t2 - 2 * t])
    if order > 1:
        weights.append([(12 * t - 6) / h**2, (6 * t - 4) / h, (6 - 12 * t) / h**2, (6 * t - 2) / h])
    return tuple(weights)


def locate(knots, values, axis, outside, unit=""):
    """The cell of every value along one axis, with the points outside the axis marked."""
    low, high = knots[0], knots[-1]
    beyond = ~((values >= low - TOLERANCE) & (values <= high + TOLERANCE))
    if outside == "raise" and np.any(beyond):
        bad = values[np.flatnonzero(beyond)[0]]
        raise QueryError(f"{axis} = {bad:g}{unit} is outside the table's {low:g} to {high:g}{unit}")
    if knots.size == 1:
        zero = np.zeros(values.shape, dtype=int)
        return Cell(zero, zero, np.zeros(values.shape), np.ones(values.shape), beyond)
    lower = cells(knots, values)
    upper = lower + 1
    base = knots[lower]
    step = knots[upper] - base
    position = np.clip((np.where(beyond, low, values) - base) / step, 0.0, 1.0)
    return Cell(lower, upper, position, step, beyond)


def cells(knots, values):
    """Index of the knot at or below each value, held to the cells of the axis, as searchsorted gives it.

    On an evenly spaced axis with many values the index is found from the spacing and corrected by one
    comparison each way, which is faster. A NaN then gets the first cell in place of the last, and
    every caller masks it.
    """
    count = knots.size
    spacing = np.diff(knots)
    if values.size < 4096 or count < 3 or np.ptp(spacing) > 1e-9 * spacing[0]:
        return np.clip(np.searchsorted(knots, values, side="right") - 1, 0, count - 2)
    guess = (values - knots[0]) * (1.0 / spacing[0])
    with np.errstate(invalid="ignore"):
        np.clip(guess, 0, count - 1, out=guess)
        index = guess.astype(np.intp)
    np.clip(index, 0, count - 1, out=index)
    index -= knots[index] > values
    index += np.append(knots, np.inf)[index + 1] <= values
    return np.clip(index, 0, count - 2, out=index)


def length_rows(lengths, values):
    """Row of each length; a length that is not one of the table's always raises."""
    if not np.all(np.isfinite(values)):
        raise QueryError("l holds a value that is not a number")
    row = np.clip(np.searchsorted(lengths, values - 1e-6), 0, lengths.size - 1)
    missed = ~(np.abs(lengths[row] - values) <= 1e-6)
    if np.any(missed):
        bad = values[np.flatnonzero(missed)[0]]
        listed = ", ".join(f"{length:g}" for length in lengths)
        raise QueryError(f"l = {bad:g} um is not one of the table's lengths ({listed})")
    return row


def difference(array, step, axis):
    """Derivative along one axis by differences, taking only finite neighbours.

    Central where both neighbours exist, second order one-sided where two exist on one side,
    first order where one does, and zero where none does.
    """
    def shifted(offset):
        moved = np.full_like(array, np.nan)
        source = [slice(None)] * array.ndim
        target = [slice(None)] * array.ndim
        if offset > 0:
            source[axis], target[axis] = slice(offset, None), slice(None, -offset)
        else:
            source[axis], target[axis] = slice(None, offset), slice(-offset, None)
        moved[tuple(target)] = array[tuple(source)]
        return moved

    if array.shape[axis] < 2:
        return np.zeros_like(array)
    before, after = shifted(-1), shifted(1)
    before2, after2 = shifted(-2), shifted(2)
    choices = [
        (np.isfinite(before) & np.isfinite(after), (after - before) / (2 * step)),
        (np.isfinite(after) & np.isfinite(after2), (-3 * array + 4 * after - after2) / (2 * step)),
        (np.isfinite(before) & np.isfinite(before2), (3 * array - 4 * before + before2) / (2 * step)),
        (np.isfinite(after), (after - array) / step),
        (np.isfinite(before), (array - before) / step),
    ]
    result = np.zeros_like(array)
    for taken in reversed(choices):
        result = np.where(taken[0], taken[1], result)
    return np.where(np.isfinite(array), result, np.nan)


def mixed_stack(value, slopes, steps):
    """The array [l, x, y, z, 2, 2, 2] of a function and its derivatives along three axes.

    The three first derivatives are given. Cross derivatives, which no table stores, are
    estimated from the given slopes by differences, averaged over the ways of forming each.
    """
    def along(array, axis):
        return difference(array, steps[axis], axis + 1)

    x, y, z = slopes
    xy = 0.5 * (along(x, 1) + along(y, 0))
    xz = 0.5 * (along(x, 2) + along(z, 0))
    yz = 0.5 * (along(y, 2) + along(z, 1))
    xyz = (along(xy, 2) + along(xz, 1) + along(yz, 0)) / 3
    stack = np.empty(value.shape + (2, 2, 2))
    for order, array in (((0, 0, 0), value), ((1, 0, 0), x), ((0, 1, 0), y), ((0, 0, 1), z),
                         ((1, 1, 0), xy), ((1, 0, 1), xz), ((0, 1, 1), yz), ((1, 1, 1), xyz)):
        stack[(Ellipsis,) + order] = array
    return stack


def contract(array, weights, order_axis, side_axis):
    """Hermite sum over the two knots of one axis and the value and slope at each."""
    knots = np.moveaxis(array, (order_axis, side_axis), (0, 1))
    return knots[0, 0] * weights[0] + knots[1, 0] * weights[1] + knots[0, 1] * weights[2] + knots[1, 1] * weights[3]


def orders_first(stack):
    """The stack with its eight orders of derivative first, which the gather in tensor_hermite reads."""
    return stack.shape[:4], np.ascontiguousarray(stack.reshape(-1, 8).T)


def gather(ordered, row, located, part):
    """The eight corners of each point's cell, indexed [orders along gate, drain and body, sides of the cell, point]."""
    (lengths, gates, drains, bodies), flat = ordered
    gate, drain, body = located
    lower = ((row[part] * gates + gate.lower[part]) * drains + drain.lower[part]) * bodies + body.lower[part]
    # an axis of one knot has its upper corner on its lower one
    offsets = np.array([((up_gate * (gates > 1)) * drains + up_drain * (drains > 1)) * bodies + up_body * (bodies > 1)
                        for up_gate, up_drain, up_body in CORNERS])
    return np.take(flat, lower + offsets[:, None], axis=1).reshape(2, 2, 2, 2, 2, 2, -1)


def tensor_hermite(ordered, row, located, derivatives=True):
    """Value and the three first derivatives of the tricubic Hermite interpolant at scattered points.

    The eight corners of each point's cell are gathered at once, and the interpolant is then taken
    one axis at a time, VSB first, each axis with its stored slopes. Points go in chunks to bound
    the memory that the gathered corners take. With derivatives false only the value is taken, and
    the slopes come back as None.
    """
    value = np.empty(row.shape)
    if not derivatives:
        for start in range(0, row.size, CHUNK):
            part = slice(start, start + CHUNK)
            block = gather(ordered, row, located, part)
            (gate,), (drain,), (body,) = (hermite(cell.position[part], cell.step[part], 0) for cell in located)
            value[part] = contract(contract(contract(block, body, 2, 5), drain, 1, 3), gate, 0, 1)
        return value, None
    slopes = [np.empty(row.shape) for _ in range(3)]
    for start in range(0, row.size, CHUNK):
        part = slice(start, start + CHUNK)
        block = gather(ordered, row, located, part)
        (gate, gate_turn), (drain, drain_turn), (body, body_turn) = (
            hermite(cell.position[part], cell.step[part], 1) for cell in located
        )
        along_body = contract(block, body, 2, 5)
        body_slope = contract(block, body_turn, 2, 5)
        along_drain = contract(along_body, drain, 1, 3)
        drain_slope = contract(along_body, drain_turn, 1, 3)
        body_slope = contract(body_slope, drain, 1, 3)
        value[part] = contract(along_drain, gate, 0, 1)
        slopes[0][part] = contract(along_drain, gate_turn, 0, 1)
        slopes[1][part] = contract(drain_slope, gate, 0, 1)
        slopes[2][part] = contract(body_slope, gate, 0, 1)
    return value, slopes


def gate_cubics(ordered, row, lower, step, drain, body):
    """The interpolant at each point's VDS and VSB along one cell of VGS, as a cubic in the cell's position.

    The coefficients, lowest power first, are indexed [power, point]. The cubic is the one that
    tensor_hermite takes last, so a point can move within its cell without a new gather.
    """
    gate = Cell(lower, lower + 1, np.zeros(row.shape), np.ones(row.shape), np.zeros(row.shape, dtype=bool))
    ends = np.empty((2, 2) + row.shape)
    for start in range(0, row.size, CHUNK):
        part = slice(start, start + CHUNK)
        block = gather(ordered, row, (gate, drain, body), part)
        (across,), (up,) = (hermite(cell.position[part], cell.step[part], 0) for cell in (drain, body))
        ends[..., part] = contract(contract(block, up, 2, 5), across, 1, 3)
    (low, high), (low_slope, high_slope) = ends[0], ends[1] * step
    rise = high - low
    return np.stack([low, low_slope, 3 * rise - 2 * low_slope - high_slope, low_slope + high_slope - 2 * rise])


def bilinear(array, row, gate, drain, body):
    """Linear interpolation along VDS and VSB at the VGS knot of each point."""
    result = np.zeros(row.shape)
    for across, up in itertools.product((0, 1), repeat=2):
        weight = (drain.position if across else 1 - drain.position) * (body.position if up else 1 - body.position)
        result += weight * array[row, gate, drain.upper if across else drain.lower, body.upper if up else body.lower]
    return result


def trilinear(array, row, located):
    gate, drain, body = located
    low = bilinear(array, row, gate.lower, drain, body)
    high = bilinear(array, row, gate.upper, drain, body)
    return low + gate.position * (high - low)


def pchip_edge(near, far):
    slope = (3 * near - far) / 2
    slope = np.where(np.sign(slope) != np.sign(near), 0.0, slope)
    return np.where((np.sign(near) != np.sign(far)) & (np.abs(slope) > 3 * np.abs(near)), 3 * near, slope)


def pchip_inner(left, right):
    same = (np.sign(left) == np.sign(right)) & (left != 0) & (right != 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        mean = 2.0 / (1.0 / left + 1.0 / right)
    return np.where(same, mean, 0.0)


def pchip(array, row, located):
    """The modified lookup: linear along VDS and VSB, then pchip along VGS through four knots.

    The slopes follow the shape-preserving rule of scipy's PchipInterpolator, with its one-sided
    rule at the ends of the VGS axis.
    """
    gate, drain, body = located
    count = array.shape[1]
    knots = [bilinear(array, row, np.clip(gate.lower + offset, 0, count - 1), drain, body) for offset in (-1, 0, 1, 2)]
    step = gate.step
    secants = [(after - before) / step for before, after in zip(knots[:-1], knots[1:])]
    first = gate.lower == 0
    last = gate.upper == count - 1
    slope0 = np.where(first, pchip_edge(secants[1], secants[2]), pchip_inner(secants[0], secants[1]))
    slope1 = np.where(last, pchip_edge(secants[1], secants[0]), pchip_inner(secants[1], secants[2]))
    weights = hermite(gate.position, step, 0)[0]
    return sum(weight * term for weight, term in zip(weights, (knots[1], slope0, knots[2], slope1)))


def points(*arrays):
    arrays = np.broadcast_arrays(*[np.asarray(array, dtype=float) for array in arrays])
    return arrays[0].shape, [array.ravel() for array in arrays]


def check_choice(name, value, choices):
    if value not in choices:
        raise QueryError(f"{name} = {value!r}, where one of {', '.join(choices)} was expected")


def log_current_stack(table):
    """ln ID with gm/ID, gds/ID and -gmb/ID as its slopes along VGS, VDS and VSB."""
    current = table["id"]
    slopes = [table["gm"] / current, table["gds"] / current, -table["gmb"] / current]
    steps = [axis_step(table.grid[axis]) for axis in VOLTAGES]
    return mixed_stack(np.log(current), slopes, steps)


def forward(table):
    return table.derived("ln_id_ordered", lambda _: orders_first(table.derived("ln_id", log_current_stack)))


def axis_step(knots):
    return float(knots[1] - knots[0]) if knots.size > 1 else 1.0


def lookup(table, quantity, l, vgs, vds, vsb, method="hermite", outside="raise"):
    return lookup_many(table, (quantity,), l, vgs, vds, vsb, method, outside)[quantity]


def lookup_many(table, quantities, l, vgs, vds, vsb, method="hermite", outside="raise"):
    """Several quantities at the same points, each cell found once and ID, gm, gds and gmb from one interpolant."""
    check_choice("method", method, METHODS)
    check_choice("outside", outside, OUTSIDE)
    for quantity in quantities:
        if quantity not in table.data or quantity in ("gamma", "kf"):
            raise QueryError(f"{table.describe()}: no quantity {quantity!r} to look up")
    shape, (length, gate, drain, body) = points(l, vgs, vds, vsb)
    row = length_rows(table.grid["l"], length)
    located = [locate(table.grid[axis], values, axis, outside, " V") for axis, values in zip(VOLTAGES, (gate, drain, body))]
    outside_points = located[0].beyond | located[1].beyond | located[2].beyond
    results = {}
    if method == "hermite" and any(quantity in CONDUCTANCES for quantity in quantities):
        wanted = any(quantity in ("gm", "gds", "gmb") for quantity in quantities)
        value, slopes = tensor_hermite(forward(table), row, located, wanted)
        current = np.exp(value)
        found = {"id": current}
        if slopes is not None:
            found.update(gm=current * slopes[0], gds=current * slopes[1], gmb=-current * slopes[2])
        results.update({quantity: found[quantity] for quantity in quantities if quantity in found})
    for quantity in quantities:
        if quantity in results:
            continue
        if method == "linear":
            results[quantity] = trilinear(table[quantity], row, located)
        else:
            results[quantity] = pchip(table[quantity], row, located)
    return {quantity: np.where(outside_points, np.nan, results[quantity]).reshape(shape) for quantity in quantities}


def line_terms(lines, line, gate_value, gate, step, wanted=None):
    """ln ID along VGS with three derivatives, and its VDS and VSB slopes with their VGS slopes, on given lines."""
    index = np.clip(np.searchsorted(gate, gate_value, side="right") - 1, 0, gate.size - 2)
    weights = hermite((gate_value - gate[index]) / step, step)

    def along(order, degree):
        ends = [lines[(line, index + side, slope) + order] for side in (0, 1) for slope in (0, 1)]
        return sum(weight * end for weight, end in zip(weights[degree], ends))

    plain, drain, body = (0, 0), (1, 0), (0, 1)
    terms = {
        "value": (plain, 0),
        "slope": (plain, 1),
        "curve": (plain, 2),
        "drain": (drain, 0),
        "drain_turn": (drain, 1),
        "body": (body, 0),
        "body_turn": (body, 1),
    }
    return {name: along(*terms[name]) for name in wanted or terms}


def inverse_tables(table):
    """VGS against gm/ID and against ln JD at every length, VDS and VSB of the table.

    Each line of ln ID along VGS is inverted on its own Hermite interpolant, so on the knots of VDS
    and VSB the tables agree with an ID lookup. The ln JD table keeps the part of each line where ln ID
    rises, and the gm/ID table the part where gm/ID falls, from its peak in weak inversion upwards.
    The last axis holds VGS and its slopes along the gm/ID or ln JD axis, VDS and VSB. A point with
    no solution holds NaN.
    """
    stack = table.derived("ln_id", log_current_stack)
    gate = table.grid["vgs"]
    step = axis_step(gate)
    lengths, count, drains, bodies = stack.shape[:4]
    lines = np.moveaxis(stack, 1, 3).reshape(-1, count, 2, 2, 2)
    low = np.floor(lines[:, :, 0, 0, 0].min() / LN_JD_STEP) * LN_JD_STEP
    high = np.ceil(lines[:, :, 0, 0, 0].max() / LN_JD_STEP) * LN_JD_STEP
    jd_axis = np.round(np.arange(low, high + LN_JD_STEP / 2, LN_JD_STEP), 6)

    # dense samples of every line, for the monotonic runs
    fine = np.concatenate([gate[0] + step * np.arange((count - 1) * SAMPLES) / SAMPLES, gate[-1:]])
    every = np.arange(lines.shape[0])[:, None]
    sampled = line_terms(lines, every, fine[None, :], gate, step, ("value", "slope"))
    rising = run_bounds(sampled["value"], rising=True)
    falling = run_bounds(sampled["slope"], rising=False)

    tables = {}
    for kind, axis, bounds, order in (("gm_id", GM_ID_AXIS, falling, 1), ("ln_jd", jd_axis, rising, 0)):
        known = sampled["slope" if order else "value"]
        first, last = bounds
        top = np.take_along_axis(known, first[:, None], 1)
        bottom = np.take_along_axis(known, last[:, None], 1)
        if order:
            wanted = (axis[None, :] >= bottom) & (axis[None, :] < top)
        else:
            wanted = (axis[None, :] >= top) & (axis[None, :] <= bottom)
        line, place = np.nonzero(wanted)
        found = solve(lines, line, axis[place], fine[first[line]], fine[last[line]], gate, step, order)
        terms = line_terms(lines, line, found, gate, step)
        if order:
            slopes = (1 / terms["curve"], -terms["drain_turn"] / terms["curve"], -terms["body_turn"] / terms["curve"])
        else:
            slopes = (1 / terms["slope"], -terms["drain"] / terms["slope"], -terms["body"] / terms["slope"])
        result = np.full((lines.shape[0], axis.size, 4), np.nan)
        result[line, place] = np.stack((found,) + slopes, axis=-1)
        result = result.reshape(lengths, drains, bodies, axis.size, 4)
        tables[kind] = (axis.copy(), np.moveaxis(result, 3, 1))
    return tables


def run_bounds(samples, rising):
    """First and last sample of the monotonic run that ends at the top of each line.

    The run for ln JD rises and the run for gm/ID falls. Near its weak-inversion plateau the
    gm/ID interpolant can have two small maxima either side of a knot, so the run starts at the
    upper one.
    """
    steps = np.diff(samples, axis=1)
    breaks = steps <= 0 if rising else steps >= 0
    last_break = steps.shape[1] - 1 - np.argmax(breaks[:, ::-1], axis=1)
    first = np.where(breaks.any(axis=1), last_break + 1, 0)
    return first, np.full(first.shape, samples.shape[1] - 1)


def solve(lines, line, targets, low, high, gate, step, order):
    """VGS where ln ID (order 0) or gm/ID (order 1) meets each target, by Newton's method in a bracket.

    Between low and high the function is monotonic, rising for ln ID and falling for gm/ID; a
    Newton step that leaves the bracket is replaced by a bisection.
    """
    names = ("value", "slope", "curve")
    sense = -1.0 if order else 1.0
    x = 0.5 * (low + high)
    for _ in range(NEWTON_STEPS):
        terms = line_terms(lines, line, x, gate, step, names[order:order + 2])
        error = sense * (terms[names[order]] - targets)
        slope = sense * terms[names[order + 1]]
        low = np.where(error <= 0, x, low)
        high = np.where(error >= 0, x, high)
        with np.errstate(divide="ignore", invalid="ignore"):
            newton = x - error / slope
        inside = (slope > 0) & (newton >= low) & (newton <= high)
        moved = np.where(inside, newton, 0.5 * (low + high))
        done = np.abs(moved - x) < 1e-13
        x = moved
        if np.all(done):
            break
    return x


def refine(table, row, estimate, drain, body, target, order):
    """VGS where the ln ID interpolant (order 0) or its slope along VGS, gm/ID (order 1), meets each target.

    Newton's method starts from the estimate of the VGS table, and each step is held to REFINE_LIMIT
    and to the VGS axis. A point is solved once its error is within tolerance where ln ID rises or
    gm/ID falls. Any other point, including one that starts as NaN, comes back NaN after REFINE_STEPS
    steps.
    """
    gate = table.grid["vgs"]
    sense = -1.0 if order else 1.0
    found = np.clip(estimate, gate[0], gate[-1])
    solved = np.zeros(found.shape, dtype=bool)
    lower = np.full(found.shape, -1)
    cubics = np.empty((4,) + found.shape)
    pending = np.flatnonzero(np.isfinite(found) & ~drain.beyond & ~body.beyond)
    for _ in range(REFINE_STEPS + 1):
        if pending.size == 0:
            break
        x = found[pending]

        # gather again only the points that entered another cell of VGS
        cell = cells(gate, x)
        base = gate[cell]
        step = gate[cell + 1] - base
        entered = cell != lower[pending]
        if np.any(entered):
            entering = pending[entered]
            lower[entering] = cell[entered]
            cubics[:, entering] = gate_cubics(forward(table), row[entering], cell[entered], step[entered],
                                              drain.take(entering), body.take(entering))

        a, b, c, d = cubics[:, pending]
        t = (x - base) / step
        wanted = target[pending]
        slope = (b + t * (2 * c + 3 * t * d)) / step
        if order:
            error = slope - wanted
            turn = (2 * c + 6 * t * d) / step**2
        else:
            error = a + t * (b + t * (c + t * d)) - wanted
            turn = slope
        rising = turn < 0 if order else turn > 0
        done = (np.abs(error) <= REFINE_TOLERANCE * (np.abs(wanted) if order else 1.0)) & rising
        solved[pending[done]] = True

        # where the slope has the wrong sign, a newton step would head for the other side, so a whole
        # step is taken the way the expected slope points
        with np.errstate(divide="ignore", invalid="ignore"):
            newton = np.where(rising, -error / turn, -sense * np.sign(error) * REFINE_LIMIT)
        moved = np.clip(x + np.clip(newton, -REFINE_LIMIT, REFINE_LIMIT), gate[0], gate[-1])
        found[pending] = np.where(done, x, moved)
        pending = pending[~done & np.isfinite(moved)]
    return np.where(solved, found, np.nan)


def vgs(table, l, vds, vsb, gm_id=None, jd=None, outside="raise"):
    check_choice("outside", outside, OUTSIDE)
    if (gm_id is None) == (jd is None):
        raise QueryError("give exactly one of gm_id and jd")
    kind, name, unit = ("gm_id", "gm_id", " S/A") if jd is None else ("ln_jd", "jd", " A/m")
    shape, (length, given, drain, body) = points(l, gm_id if jd is None else jd, vds, vsb)
    key = given
    if kind == "ln_jd":
        with np.errstate(divide="ignore", invalid="ignore"):
            key = np.where(given > 0, np.log(given), np.nan)
    row = length_rows(table.grid["l"], length)
    axis, values = table.inverse[kind]
    located = [locate(axis, key, name, "nan")]
    located += [locate(table.grid[voltage], array, voltage, outside, " V") for voltage, array in (("vds", drain), ("vsb", body))]
    steps = [axis_step(axis), axis_step(table.grid["vds"]), axis_step(table.grid["vsb"])]
    ordered = table.derived(kind, lambda _: orders_first(mixed_stack(values[..., 0], [values[..., i] for i in (1, 2, 3)], steps)))
    estimate = tensor_hermite(ordered, row, located, derivatives=False)[0]

    # a value past the axis, or in a cell with a corner that has no solution, is outside
    unsolved = located[0].beyond | ~np.isfinite(estimate)
    if outside == "raise" and np.any(unsolved):
        place = np.flatnonzero(unsolved)[0]
        raise QueryError(f"{name} = {given[place]:g}{unit} is outside the VGS table at l = {length[place]:g} um, "
                          f"vds = {drain[place]:g} V, vsb = {body[place]:g} V")

    # the VGS tables are exact only on the knots of VDS and VSB, so the estimate is refined on the ID lookup
    order = 1 if kind == "gm_id" else 0
    result = refine(table, row, np.where(unsolved, np.nan, estimate), located[1], located[2], key, order)
    missed = ~unsolved & ~located[1].beyond & ~located[2].beyond & ~np.isfinite(result)
    if outside == "raise" and np.any(missed):
        place = np.flatnonzero(missed)[0]
        raise QueryError(f"{name} = {given[place]:g}{unit} has no VGS on the ID lookup within {REFINE_STEPS} newton "
                          f"steps at l = {length[place]:g} um, vds = {drain[place]:g} V, vsb = {body[place]:g} V")
    return result.reshape(shape)
