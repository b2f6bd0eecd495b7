import numpy as np

from pamkit.sizing import explore, mismatch, model


def kept_draw(space, corner, count, seed):
    """The points of a small fixed draw that pass every check at the corner, with their figures and devices."""
    rng = np.random.default_rng(seed)
    with np.errstate(all="ignore"):
        sizes = model.design(space, corner, *explore.draw(space, corner, count, rng))
        sizes = sizes.take(np.all(list(model.design_checks(sizes).values()), axis=0))
        figures, checks, device = model.evaluate(space, sizes, corner, mismatch.coefficients())
    alive = np.all(list(checks.values()), axis=0)
    return sizes.take(alive), {name: value[alive] for name, value in figures.items()}, \
        {role: {name: value[alive] for name, value in values.items()} for role, values in device.items()}
