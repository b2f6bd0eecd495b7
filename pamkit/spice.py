import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# lines of an ngspice log that mean the run cannot be trusted, even when it exits 0
ERRORS = re.compile(
    r"^\s*(error|fatal)\b"
    r"|\berror\b\s*(on line|:)"
    r"|could not find a valid modelname"
    r"|unable to find definition of model"
    r"|unknown subckt"
    r"|no such vector"
    r"|is not available or has zero length"
    r"|singular matrix"
    r"|timestep too small"
    r"|aborted"
    r"|simulation interrupted"
    r"|iteration limit reached",
    re.IGNORECASE | re.MULTILINE,
)


class SpiceError(RuntimeError):
    pass


@dataclass
class Run:
    """One ngspice batch run: a deck written into its own folder and the files it must leave there."""

    name: str
    deck: str
    folder: Path
    results: tuple = ()

    @property
    def log(self):
        return Path(self.folder) / f"{self.name}.log"

    @property
    def path(self):
        return Path(self.folder) / f"{self.name}.sp"


def ngspice():
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError("ngspice is not on PATH")
    return program


def version():
    result = subprocess.run([ngspice(), "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", result.stdout + result.stderr)
    if not found:
        raise SpiceError("ngspice -v printed no version")
    return found.group(0)


def start(run):
    folder = Path(run.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name in run.results:
        (folder / name).unlink(missing_ok=True)
    run.path.write_text(run.deck)
    return folder


def execute(run):
    """Run one deck and raise SpiceError naming the deck and its log when anything is wrong."""
    program = ngspice()
    folder = start(run)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(run.log, "w") as log:
        status = subprocess.run(
            [program, "-b", run.path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment
        ).returncode
    text = run.log.read_text(errors="replace")
    where = f"{run.path} (log {run.log})"
    if status != 0:
        raise SpiceError(f"ngspice exited with {status} on {where}")
    found = ERRORS.search(text)
    if found:
        line = text[found.start() :].splitlines()[0].strip()
        raise SpiceError(f"ngspice reported '{line}' on {where}")
    for name in run.results:
        if not (folder / name).is_file() or (folder / name).stat().st_size == 0:
            raise SpiceError(f"{name} is missing after {where}")
    return run


def workers():
    return len(os.sched_getaffinity(0))


def execute_all(runs, jobs=None, progress=None):
    """Run decks in a pool of one worker a core; the first failure is raised once every run has ended."""
    runs = list(runs)
    failures = []

    def one(run):
        try:
            execute(run)
        except SpiceError as error:
            failures.append(error)
        if progress:
            progress(run)
        return run

    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        list(pool.map(one, runs))
    if failures:
        more = f" ({len(failures) - 1} more runs failed)" if len(failures) > 1 else ""
        raise SpiceError(f"{failures[0]}{more}")
    return runs


def read_raw(path):
    """Vectors of the one plot in an ngspice binary raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields, names, index = {}, [], None
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            index = number + 1
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: the header has no variable or point count") from None
    if index is None or len(header) < index + count:
        raise SpiceError(f"{path}: the header lists fewer than {count} variables")
    for line in header[index : index + count]:
        parts = line.split()
        if len(parts) < 3:
            raise SpiceError(f"{path}: unreadable variable line '{line}'")
        # ngspice wraps a saved device parameter in v() or i() by its type
        names.append(re.sub(r"^[vi]\((@.*)\)$", r"\1", parts[1]))
    complex_values = "complex" in fields.get("Flags", "")
    body = data[marker + len(b"Binary:\n") :]
    kind = np.complex128 if complex_values else np.float64
    expected = points * count * np.dtype(kind).itemsize
    if len(body) != expected:
        raise SpiceError(f"{path}: {len(body)} bytes of values where {expected} were expected")
    values = np.frombuffer(body, dtype=kind).reshape(points, count)
    return {name: values[:, column].copy() for column, name in enumerate(names)}
