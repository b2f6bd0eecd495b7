import math
from numbers import Real

from pamkit import kit
from pamkit.layout.canvas import LayoutError

# Source: the technology LEF of the sky130_fd_sc_hd standard cell library, DCCURRENTDENSITY AVERAGE
# in the LAYER section of each name (Iavg_max). It is the only electromigration limit the kit states.
# The values are the document's at Tj = 90 C and are used as they stand, because the kit gives no
# derating to 125 C. They will overstate what a wire carries at 125 C.

# metal, mA per um of width
CURRENT_DENSITY = {
    "met1": 2.8,
    "met2": 2.8,
    "met3": 6.8,
    "met4": 6.8,
    "met5": 10.17,
}

# cut, mA per cut
CUT_CURRENT = {
    "mcon": 0.36,
    "via": 0.29,
    "via2": 0.48,
    "via3": 0.48,
    "via4": 2.49,
}

# li1 has no current limit in the kit, so li is refused rather than given a guessed one
ROUTING = ("li", "met1", "met2", "met3", "met4", "met5")


def amperes(current):
    if isinstance(current, bool) or not isinstance(current, Real) or not math.isfinite(current):
        raise LayoutError(f"current {current!r} is not a number of amperes")
    if current < 0:
        raise LayoutError(f"current {current} A is negative")
    return float(current)


def whole_steps(value):
    # round off float noise first, so an exact multiple is not pushed up one step
    return math.ceil(round(value, 6))


def least_width(layer, current):
    """Least width in nm, on the grid, that carries the current in A at the layer's limit."""
    current = amperes(current)
    if layer not in CURRENT_DENSITY:
        if layer in ROUTING:
            raise LayoutError(f"the kit gives no current density limit for {layer}")
        raise LayoutError(f"{layer} is not a routing layer")
    nm = current * 1e6 / CURRENT_DENSITY[layer]
    return max(whole_steps(nm / kit.GRID) * kit.GRID, kit.rule(f"{layer}_width"))


def check_width(layer, width, current, net):
    least = least_width(layer, current)
    if isinstance(width, bool) or not isinstance(width, Real):
        raise LayoutError(f"net {net}: {layer} width {width!r} is not a number of nm")
    if width < least:
        raise LayoutError(
            f"net {net}: {layer} width {width} nm is too narrow for {current * 1e3:g} mA, "
            f"least width {least} nm"
        )


def least_cuts(cut, current):
    """Number of cuts that carry the current in A at the cut's limit, never fewer than one."""
    current = amperes(current)
    if cut not in CUT_CURRENT:
        raise LayoutError(f"{cut} is not a cut with a current limit")
    return max(whole_steps(current * 1e3 / CUT_CURRENT[cut]), 1)
