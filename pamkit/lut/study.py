import sys
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator

from pamkit import kit
from pamkit.report import ReportError, commit, table_rows
from pamkit.lut import lookup
from pamkit.lut.build import FINE, table_path
from pamkit.lut.table import Table

METHODS = lookup.METHODS
COMMAND = "pamkit lut study"
SEED = 7
COUNTS = (1, 10, 100, 1000, 10000, 100000, 1000000)

# repeats of each timed call: about 10^5 points in all, from 3 to 200 calls
POINTS_TIMED = 100000
REPEATS = (3, 200)

# regions by the gm/ID of the fine table above its weak-inversion peak
REGIONS = (("weak", 20.0, np.inf), ("moderate", 10.0, 20.0), ("strong", 0.0, 10.0))


class StudyError(ReportError):
    pass


def load(tables, key, fine):
    path = table_path(tables, key, "tt", 27, fine=fine)
    try:
        return Table.load(path)
    except ValueError as error:
        raise StudyError(str(error)) from None


def compare(key, tables):
    """Errors of every lookup on the coarse table against the fine table along the fine slice."""
    coarse, fine = load(tables, key, False), load(tables, key, True)
    length, vds, vsb = FINE[key]
    gate = fine.grid["vgs"]
    gate = gate[(gate >= coarse.grid["vgs"][0] - 1e-9) & (gate <= coarse.grid["vgs"][-1] + 1e-9)]
    row = fine.index("l", length)
    exact = {name: fine[name][row, fine.index("vgs", gate[0]):fine.index("vgs", gate[-1]) + 1, 0, 0] for name in ("id", "gm")}
    density = exact["id"]
    gm_id = exact["gm"] / exact["id"]
    result = {"vgs": gate, "jd": density, "gm_id": gm_id, "errors": {}}
    for method in METHODS:
        for name in ("id", "gm"):
            found = coarse.lookup(name, length, gate, vds, vsb, method=method)
            result["errors"][(name, method)] = found / exact[name] - 1

    # VGS from JD and from gm/ID, on the precomputed tables and through the coarse knots
    knots = coarse.grid["vgs"]
    line = {name: coarse[name][coarse.index("l", length), :, coarse.index("vds", vds), coarse.index("vsb", vsb)]
            for name in ("id", "gm")}
    log_knots = np.log(line["id"])
    rising = lookup.run_bounds(log_knots[None, :], rising=True)[0][0]
    knot_gm_id = line["gm"] / line["id"]
    falling = lookup.run_bounds(knot_gm_id[None, :], rising=False)[0][0]
    for method in METHODS:
        if method == "hermite":
            by_jd = coarse.vgs(length, vds, vsb, jd=density, outside="nan")
            by_gm_id = coarse.vgs(length, vds, vsb, gm_id=gm_id, outside="nan")
        else:
            by_jd = through_knots(log_knots[rising:], knots[rising:], np.log(density), method)
            by_gm_id = through_knots(knot_gm_id[falling:][::-1], knots[falling:][::-1], gm_id, method)
        result["errors"][("vgs_jd", method)] = by_jd - gate
        result["errors"][("vgs_gm_id", method)] = by_gm_id - gate
    result["above_peak"] = gate >= gate[np.argmax(gm_id)]
    return result


def through_knots(x, y, query, method):
    inside = (query >= x[0]) & (query <= x[-1])
    values = np.interp(query, x, y) if method == "linear" else PchipInterpolator(x, y, extrapolate=False)(query)
    return np.where(inside, values, np.nan)


def region_table(results):
    """Largest error of each lookup in each region of each device."""
    rows = []
    for key, result in results.items():
        for region, low, high in REGIONS:
            chosen = result["above_peak"] & (result["gm_id"] >= low) & (result["gm_id"] < high)
            cells = {}
            for (name, method), errors in result["errors"].items():
                picked = np.abs(errors[chosen])
                cells[(name, method)] = np.nanmax(picked) if np.any(np.isfinite(picked)) else np.nan
            rows.append((key, region, int(np.count_nonzero(chosen)), cells))
    return rows


def scattered(table, count, rng):
    grid = table.grid
    return (
        rng.choice(grid["l"], count),
        rng.uniform(grid["vgs"][0], grid["vgs"][-1], count),
        rng.uniform(grid["vds"][0], grid["vds"][-1], count),
        rng.uniform(grid["vsb"][0], grid["vsb"][-1], count),
    )


def timing(tables, key="nfet_01v8_lvt", counts=COUNTS):
    """Seconds a call of each lookup of ID takes, against the number of scattered points, in one run."""
    table = load(tables, key, False)
    reference = RegularGridInterpolator([table.grid[axis] for axis in ("l", "vgs", "vds", "vsb")], table["id"])
    rng = np.random.default_rng(SEED)
    table.lookup("id", *scattered(table, 10, rng))
    calls = {
        "hermite": lambda point: table.lookup("id", *point),
        "pchip": lambda point: table.lookup("id", *point, method="pchip"),
        "linear": lambda point: table.lookup("id", *point, method="linear"),
        "scipy": lambda point: reference(np.column_stack(point)),
    }
    seconds = {name: [] for name in calls}
    for count in counts:
        point = scattered(table, count, rng)
        repeats = int(np.clip(POINTS_TIMED // count, *REPEATS))
        for name, call in calls.items():
            start = time.perf_counter()
            for _ in range(repeats):
                call(point)
            seconds[name].append((time.perf_counter() - start) / repeats)
    return seconds


def ratio_lines(counts, seconds):
    lines = [f"{'points':>8} {'hermite us':>11} {'/ scipy':>8} {'/ linear':>9} {'pchip / linear':>15}"]
    for index, count in enumerate(counts):
        hermite = seconds["hermite"][index]
        lines.append(f"{count:>8} {hermite * 1e6:>11.1f} {hermite / seconds['scipy'][index]:>8.2f} "
                     f"{hermite / seconds['linear'][index]:>9.2f} {seconds['pchip'][index] / seconds['linear'][index]:>15.2f}")
    return lines


def plot(results, counts, seconds, folder):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    written = []
    styles = {"linear": "tab:red", "pchip": "tab:orange", "hermite": "tab:blue"}
    for key, result in results.items():
        figure, axes = pyplot.subplots(1, 3, figsize=(13, 3.8))
        for method in METHODS:
            for axis, name, scale in ((axes[0], "id", 100), (axes[1], "gm", 100)):
                axis.semilogy(result["vgs"], np.abs(result["errors"][(name, method)]) * scale + 1e-12, color=styles[method], label=method, linewidth=0.8)
            axes[2].loglog(result["jd"], np.abs(result["errors"][("vgs_jd", method)]) * 1000 + 1e-12, color=styles[method], label=method, linewidth=0.8)
        axes[0].set(xlabel="VGS (V)", ylabel="|ID error| (%)", ylim=(1e-8, 1e2))
        axes[1].set(xlabel="VGS (V)", ylabel="|gm error| (%)", ylim=(1e-8, 1e2))
        axes[2].set(xlabel="JD (A/m)", ylabel="|VGS error| (mV)", ylim=(1e-9, 1e2))
        for axis in axes:
            axis.grid(True, which="major", linewidth=0.3)
            axis.legend(fontsize=7)
        device = kit.device(key)
        length, vds, vsb = FINE[key]
        figure.suptitle(f"{device.name}, tt, 27 C, L = {length:g} um, VDS = {vds:g} V, VSB = {vsb:g} V: 50 mV table against 5 mV table", fontsize=9)
        figure.tight_layout()
        path = folder / f"{key}.png"
        figure.savefig(path, dpi=80)
        pyplot.close(figure)
        written.append(path)

    figure, axis = pyplot.subplots(figsize=(6, 4))
    for name, color in (("hermite", "tab:blue"), ("pchip", "tab:orange"), ("linear", "tab:red"), ("scipy", "tab:green")):
        axis.loglog(counts, np.array(seconds[name]) * 1e6, marker="o", color=color, label=name if name != "scipy" else "scipy RegularGridInterpolator")
    axis.set(xlabel="query points", ylabel="time of one call (us)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    path = folder / "timing.png"
    figure.savefig(path, dpi=80)
    pyplot.close(figure)
    written.append(path)
    return written


def percent(value):
    return "--" if not np.isfinite(value) else f"{value * 100:.2g}"


def millivolts(value):
    return "--" if not np.isfinite(value) else f"{value * 1000:.2g}"


def write_report(path, folder, results, rows, counts, seconds, made_by):
    lines = [
        "Lookup grid study",
        "=================",
        "",
        f".. This page and its plots are written by ``{COMMAND}`` (pamkit/lut/study.py); edit the generator, not the page.",
        "",
        "The coarse tables step VGS by 50 mV. Along one slice of each device the fine table steps VGS by 5 mV, and every "
        "fine point is looked up on the coarse table by the three lookups and compared with the fine table's own value. "
        "The slice lies on knots of VDS and VSB, so only the interpolation along VGS is measured here. The accuracy "
        "against ngspice at scattered points, which also measures VDS and VSB, is the lookup check (``make check-lookup``).",
        "",
        "========= ==========================================================================================",
        "lookup    interpolation",
        "========= ==========================================================================================",
        "linear    ID and gm linear along every axis",
        "pchip     ID and gm linear along VDS and VSB, then shape-preserving cubic along VGS through four knots",
        "hermite   ln ID cubic Hermite along every axis with gm/ID, gds/ID and gmb/ID as slopes; gm from its VGS derivative",
        "========= ==========================================================================================",
        "",
        "The VGS lookups are compared in the same way. The fine table's JD and gm/ID at each point are looked up, and the VGS "
        "found is compared with the fine point's VGS. The linear and pchip lookups interpolate VGS against ln JD or gm/ID "
        "through the coarse knots of the slice, on the part where ln ID rises or gm/ID falls. The hermite lookup reads the "
        "precomputed VGS tables.",
        "",
        f"Every figure below was made by ``{COMMAND}`` at commit {made_by}, on the tt, 27 C tables of ``make lut``.",
        "",
        "Errors by region",
        "----------------",
        "",
        "The regions are set by the fine table's gm/ID above its weak-inversion peak: weak above 20 S/A, moderate from 10 to "
        "20 S/A, strong below 10 S/A. Each cell is the largest error in the region, in percent for ID and gm and in mV for VGS.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    header = ["device", "region", "points"]
    for name, unit in (("ID", "%"), ("gm", "%"), ("VGS by JD", "mV"), ("VGS by gm/ID", "mV")):
        header += [f"{name} {method} ({unit})" for method in METHODS[::-1]]
    lines += table_rows([header] + [
        [key, region, str(count)]
        + [percent(cells[(name, method)]) for name in ("id", "gm") for method in METHODS[::-1]]
        + [millivolts(cells[(name, method)]) for name in ("vgs_jd", "vgs_gm_id") for method in METHODS[::-1]]
        for key, region, count, cells in rows
    ])
    worst = {method: max(cells[("id", method)] for *_, cells in rows) for method in METHODS}
    lines += [
        "",
        "Over all devices and regions the largest ID error is "
        + ", ".join(f"{percent(worst[method])} % for {method}" for method in METHODS[::-1])
        + ". Every error falls to zero at the coarse knots, every 50 mV.",
        "",
        "Plots",
        "-----",
        "",
    ]
    for key in results:
        lines += [f".. figure:: lookup-study/{key}.png", "", f"   Errors of {kit.device(key).name} along its fine slice.", ""]
    lines += [
        "Lookup time",
        "-----------",
        "",
        "One call looks up ID of nfet_01v8_lvt at tt and 27 C at scattered points drawn over the whole table. scipy's "
        "RegularGridInterpolator is linear over L, VGS, VDS and VSB and is built once, outside the timed calls. Each "
        f"call is repeated about {POINTS_TIMED} / points times, at least {REPEATS[0]} and at most {REPEATS[1]}, and all "
        "times come from one run, so only their ratios carry over to another machine.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    lines += table_rows([["points", "hermite (us)", "hermite / scipy", "hermite / linear", "pchip / linear"]] + [
        [str(count), f"{seconds['hermite'][index] * 1e6:.1f}", f"{seconds['hermite'][index] / seconds['scipy'][index]:.2f}",
         f"{seconds['hermite'][index] / seconds['linear'][index]:.2f}", f"{seconds['pchip'][index] / seconds['linear'][index]:.2f}"]
        for index, count in enumerate(counts)
    ])
    lines += ["", ".. figure:: lookup-study/timing.png", "", "   Time of one call against the number of query points.", ""]
    path.write_text("\n".join(lines))
    return path


def study(tables, out, root=".", log=sys.stderr):
    made_by = commit(root)
    results = {key: compare(key, tables) for key in kit.DEVICES}
    print("lut study: errors done, timing", file=log, flush=True)
    seconds = timing(tables)
    folder = Path(out) / "lookup-study"
    folder.mkdir(parents=True, exist_ok=True)
    written = plot(results, COUNTS, seconds, folder)
    written.append(write_report(Path(out) / "lookup-study.rst", folder, results, region_table(results), COUNTS, seconds, made_by))
    return written


def bench(tables, out=sys.stdout):
    seconds = timing(tables)
    for line in ratio_lines(COUNTS, seconds):
        print(line, file=out)
