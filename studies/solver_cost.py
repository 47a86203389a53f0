import argparse
import os
import re
import resource
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

SOLVERS = {"klu": "klu", "sparse": "sparse"}
SOLVER_LINE = re.compile(r"^Using (KLU|SPARSE [0-9.]+) as Direct Linear Solver", re.MULTILINE)


class CostError(RuntimeError):
    """A cost run that gave no trustworthy time."""


def solver_deck(text, solver):
    """The deck with the solver option after its title line."""
    if solver not in SOLVERS:
        raise CostError(f"unknown solver {solver!r}")
    lines = text.splitlines(keepends=True)
    if not lines or not lines[0].strip():
        raise CostError("the deck has no title line")
    return lines[0] + f".options {SOLVERS[solver]}\n" + "".join(lines[1:])


def check_log(text, solver):
    """The number of analyses that ran, each with the solver asked for."""
    used = SOLVER_LINE.findall(text)
    if not used:
        raise CostError("ngspice named no linear solver: no analysis ran")
    wanted = "KLU" if solver == "klu" else "SPARSE"
    if any(not name.startswith(wanted) for name in used):
        raise CostError(f"ngspice used {sorted(set(used))}, not {wanted}")
    if re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise CostError("ngspice reported an error")
    return len(used)


def run_once(folder, deck, limit):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True, timeout=limit)
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise CostError(f"ngspice exited with {result.returncode} in {folder}")
    return wall, cpu, result.stdout + result.stderr


def measure(config, bench, corner, solvers, repeat, output, limit, schematic=False):
    command = ["signoff", "sim", config, bench, "--corner", corner] + (["--schematic"] if schematic else [])
    simulated = subprocess.run(command, capture_output=True, text=True)
    if simulated.returncode != 0:
        raise CostError(f"signoff sim {bench} at {corner} failed:\n{simulated.stdout}{simulated.stderr}")
    name = Path(config).stem
    source = Path("build/signoff") / f"{name}.sim.{bench}" / "spec" / bench / corner
    if not (source / "run.sp").is_file():
        raise CostError(f"signoff left no deck in {source}")
    rows = []
    for solver in solvers:
        folder = Path(output) / corner / solver
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        for item in source.glob("*.spice"):
            shutil.copy(item, folder)
        shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
        (folder / "run.sp").write_text(solver_deck((source / "run.sp").read_text(), solver))
        walls, cpus = [], []
        for _ in range(repeat):
            wall, cpu, log = run_once(folder, "run.sp", limit)
            analyses = check_log(log, solver)
            walls.append(wall)
            cpus.append(cpu)
        (folder / "ngspice.txt").write_text(log)
        rows.append((corner, solver, analyses, statistics.median(walls), statistics.median(cpus)))
    return rows


def main(arguments):
    parser = argparse.ArgumentParser(description="seconds per ngspice run of a signoff bench's deck")
    parser.add_argument("config")
    parser.add_argument("bench")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--repeat", type=int, default=3)
    parser.add_argument("--output", default="build/solver_cost")
    parser.add_argument("--limit", type=float, default=600)
    parser.add_argument("--schematic", action="store_true", help="the schematic's netlist, not the extracted one")
    options = parser.parse_args(arguments)
    if options.repeat < 1:
        parser.error("--repeat must be 1 or more")
    print("| corner | solver | analyses | wall s | cpu s |")
    print("|---|---|---|---|---|")
    for corner in options.corners:
        rows = measure(options.config, options.bench, corner, list(SOLVERS), options.repeat, options.output, options.limit,
                       options.schematic)
        for row in rows:
            print("| {} | {} | {} | {:.2f} | {:.2f} |".format(*row))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CostError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
