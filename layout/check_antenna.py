# ---------------------------------------------------------------------------
# check_antenna.py  kit antenna deck run on one layout
# ---------------------------------------------------------------------------
# Run with $PYTHON_EXE, which carries the klayout module. The sign-off
# command leaves the antenna rules out, so this check runs the kit's
# run_drc.py --antenna_only in its own run folder and reads the report.

import argparse
import os
import signal
import subprocess
import sys
from pathlib import Path

import klayout.db
import klayout.rdb

TIME_LIMIT = 600
DECK       = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc")
LOG        = "check_antenna.log"

# categories that antenna.drc writes on every run, clean or not
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
RULES  = (["Ant.a", "Ant.c"]
          + [f"Ant.{rule}_{metal}" for rule in "be" for metal in METALS]
          + [f"Ant.{rule}_{via}" for rule in "df" for via in VIAS]
          + ["Ant.g", "Ant.h", "Ant.i"])


class CheckError(Exception):
    pass


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
def top_cell(layout, wanted):
    if not layout.is_file():
        raise CheckError(f"cannot read {layout}")
    library = klayout.db.Layout()
    try:
        library.read(str(layout))
    except RuntimeError as error:
        reason = str(error).splitlines()[0]
        raise CheckError(f"{layout} is not a readable GDS library ({reason})")

    if wanted:
        if library.cell(wanted) is None:
            raise CheckError(f"no cell {wanted} in {layout}")
        return wanted
    names = [cell.name for cell in library.top_cells()]
    if len(names) != 1:
        raise CheckError(f"no single top cell in {layout} ({' '.join(names) or 'none'}), give --topcell")
    return names[0]


# ---------------------------------------------------------------------------
# Deck run
# ---------------------------------------------------------------------------
def deck_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the antenna deck cannot be found")
    folder = Path(root) / DECK
    for part in [folder / "run_drc.py", folder / "rule_decks" / "antenna.drc"]:
        if not part.is_file():
            raise CheckError(f"antenna deck missing: no {part}")
    return folder


# kill of the deck's process group
def stop(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()


# The deck names its report after the layout stem and the top cell. A report
# left by an earlier run is deleted first, so that it cannot be read as this
# run's result.
def run_deck(layout, topcell, run_folder, limit):
    runner = deck_folder() / "run_drc.py"
    run_folder.mkdir(parents=True, exist_ok=True)
    report = run_folder / f"{layout.stem}_{topcell}_antenna.lyrdb"
    report.unlink(missing_ok=True)

    command = [sys.executable, str(runner), f"--path={layout}", f"--run_dir={run_folder}",
               f"--topcell={topcell}", "--antenna_only"]
    log = run_folder / LOG
    with open(log, "w") as output:
        # run_drc.py starts KLayout through a shell, so the deck gets its own
        # process group and a time-out ends the whole group.
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            status = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            stop(process)
            raise CheckError(f"antenna deck stopped at the {limit:g} s time limit, see {log}")
        except BaseException:
            stop(process)
            raise
    return status, report, log


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def location(item):
    for value in item.each_value():
        for test, shape in [(value.is_polygon, value.polygon), (value.is_box, value.box),
                            (value.is_path, value.path), (value.is_edge, value.edge),
                            (value.is_edge_pair, value.edge_pair)]:
            if test():
                centre = shape().bbox().center()
                return f"({centre.x:.3f}, {centre.y:.3f})"
    return "(no shape)"


# full category name, without the quotes that path() puts around dotted names
def category_name(category):
    names = []
    while category is not None:
        names.insert(0, category.name())
        category = category.parent()
    return "/".join(names)


# Returns {category: [count, cell, location]} in report order. A clean run
# still lists every antenna category, so a report without them is refused.
def read_report(report, topcell=None):
    if not report.is_file():
        raise CheckError(f"no report {report}")
    database = klayout.rdb.ReportDatabase("antenna")
    try:
        database.load(str(report))
    except RuntimeError as error:
        reason = str(error).splitlines()[0]
        raise CheckError(f"cannot read report {report} ({reason})")

    if "antenna.drc" not in database.generator:
        raise CheckError(f"report {report} was not written by antenna.drc")
    if topcell and database.top_cell_name != topcell:
        raise CheckError(f"report {report} is for {database.top_cell_name or 'no cell'}, not {topcell}")
    names = {category_name(category) for category in database.each_category()}
    missing = [rule for rule in RULES if rule not in names]
    if missing:
        raise CheckError(f"report {report} lacks {len(missing)} antenna rules ({' '.join(missing[:4])} ...)")

    violations = {}
    for item in database.each_item():
        category = category_name(database.category_by_id(item.category_id()))
        if category not in violations:
            cell = database.cell_by_id(item.cell_id())
            violations[category] = [0, cell.name() if cell else "?", location(item)]
        violations[category][0] += 1
    return violations


def print_violations(violations):
    for category, (count, cell, point) in violations.items():
        print(f"{category:<16} {count:>4}  first in {cell} at {point} um")


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------
def check(arguments):
    if arguments.report:
        violations = read_report(Path(arguments.report).resolve())
        print_violations(violations)
        if violations:
            raise CheckError(f"{sum(entry[0] for entry in violations.values())} violations "
                             f"over {len(violations)} antenna rules in {arguments.report}")
        print(f"check_antenna: no violation of {len(RULES)} antenna rules in {arguments.report}")
        return

    layout = Path(arguments.layout).resolve()
    run_folder = Path(arguments.run_folder).resolve()
    topcell = top_cell(layout, arguments.topcell)
    status, report, log = run_deck(layout, topcell, run_folder, arguments.time_limit)
    if status != 0 and not report.is_file():
        raise CheckError(f"antenna deck exited with {status} and left no report, see {log}")
    violations = read_report(report, topcell)
    print_violations(violations)

    # run_drc.py exits with 1 on violations as well as on its own errors.
    if status not in (0, 1):
        raise CheckError(f"antenna deck exited with {status}, see {log}")
    if violations:
        raise CheckError(f"{sum(entry[0] for entry in violations.values())} violations "
                         f"over {len(violations)} antenna rules in {topcell}, see {report}")
    if status != 0:
        raise CheckError(f"antenna deck exited with {status} on a clean report, see {log}")
    print(f"check_antenna: {topcell} passes all {len(RULES)} antenna rules, report {report}")


def main():
    parser = argparse.ArgumentParser(description="Run the kit's antenna deck on one layout.")
    parser.add_argument("--layout", help="GDS file to check")
    parser.add_argument("--run-folder", help="folder for the deck's run and report")
    parser.add_argument("--topcell", help="cell to check when the layout has several top cells")
    parser.add_argument("--report", help="read this report only, without running the deck")
    parser.add_argument("--time-limit", type=float, default=TIME_LIMIT, help="seconds")
    arguments = parser.parse_args()
    if not arguments.report and not (arguments.layout and arguments.run_folder):
        parser.error("give --layout and --run-folder, or --report")

    try:
        check(arguments)
    except CheckError as error:
        print(f"check_antenna: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
