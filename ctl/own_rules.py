import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(os.environ.get("MOLCAP_ROOT", Path.cwd())).resolve()
sys.path.insert(0, str(ROOT))

from molcap import rules  # noqa: E402

COMPARATOR = "ctl_comparator"

# placements of guarded cells that each layout must hold: a comparator and its input pair per slice
GUARDED_COUNTS = {
    COMPARATOR: 2,
    "ctl_slice0": 2,
    "ctl_slice1": 2,
    "ctl_slice2": 2,
    "ctl_slice3": 2,
    "ctl_slice4": 2,
    "ctl_timing": 0,
    "ctl_adc5": 10,
}


def guarded(name):
    base = name.split("$")[0]
    if base.endswith("_pair"):
        return "pair"
    if base == COMPARATOR:
        return "devices"
    return None


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def judge(path):
    """Lines to print and the number of failures in one layout."""
    if not path.is_file():
        return [f"{path}: missing layout"], 1
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [f"{path}: unreadable layout: {error}"], 1
    tops = layout.top_cells()
    if len(tops) != 1:
        return [f"{path}: {len(tops)} top cells, the check needs one"], 1
    cell = tops[0]
    if cell.name not in GUARDED_COUNTS:
        return [f"{path}: {cell.name} has no expected count of guarded cells"], 1

    try:
        violations, count = rules.check(cell, guarded)
    except rules.LayoutError as error:
        return [f"{cell.name}: {error}"], 1
    lines = [violation.line(cell.name) for violation in violations]
    failures = len(violations)
    if count != GUARDED_COUNTS[cell.name]:
        lines.append(f"{cell.name}: {count} guarded placements found, {GUARDED_COUNTS[cell.name]} expected")
        failures += 1
    for family, violation in sorted(rules.worst(violations).items()):
        lines.append(f"{cell.name}: worst {family}: {violation.what} at ({violation.x:.3f}, {violation.y:.3f}) um")
    verdict = counted(failures, "failure") if failures else "clean"
    lines.append(f"{cell.name}: own rules {verdict}, {counted(count, 'guarded placement')} checked")
    return lines, failures


def main(paths):
    if not paths:
        print("own rules: no layouts named in LAYOUTS")
        return 1
    total = 0
    for path in paths:
        lines, failures = judge(Path(path))
        print("\n".join(lines))
        total += failures
    print(f"own rules: {counted(total, 'failure')} in {counted(len(paths), 'layout')}")
    return 1 if total else 0


# klayout -r ignores a script's exit status unless it leaves by sys.exit
sys.exit(main(os.environ.get("LAYOUTS", "").split()))
