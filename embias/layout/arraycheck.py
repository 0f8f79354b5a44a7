import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.rdb as rdb

from embias.layout import arrays

TOP = "embias_arrays"
DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
# The main deck declares well over a hundred rules; far fewer means a cut-short report.
LEAST_CATEGORIES = 100


class CheckError(Exception):
    pass


def read_report(path, top=TOP):
    """Marker count per rule of a KLayout report; an unreadable or partial report is an error."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"DRC report not found: {path}")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise CheckError(f"DRC report {path} cannot be read: {error}") from error
    if database.top_cell_name != top:
        raise CheckError(f"DRC report {path} is for cell {database.top_cell_name!r}, not {top!r}")
    categories = list(database.each_category())
    if len(categories) < LEAST_CATEGORIES:
        raise CheckError(f"DRC report {path} lists {len(categories)} rules, fewer than {LEAST_CATEGORIES}")
    counts = {}
    for item in database.each_item():
        name = database.category_by_id(item.category_id()).name()
        counts[name] = counts.get(name, 0) + 1
    return counts


# The deck runner logs a table whose KLayout run died and then reports the others as a pass.
CRASHED_TABLE = re.compile(r"^.*\| ERROR +\| (\S+) generated an exception: .*?(returned non-zero exit status -?\d+)?\.?$",
                           re.MULTILINE)


def crashed_tables(log):
    """Tables of the deck that did not finish, by the runner's log, with the exit status where it says one."""
    return [f"{match.group(1)} ({match.group(2) or 'no exit status'})" for match in CRASHED_TABLE.finditer(log)]


def run_deck(gds, run_dir, cores=2, top=TOP):
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / DECK).is_file():
        raise CheckError(f"the kit's DRC deck is not under PDK_ROOT ({root!r})")
    # The runner gives every table as many threads as the machine has cores (its density_thr), and with
    # eight the extra-rule table crashed or ran for over 20 minutes here, so each table gets one thread.
    command = [sys.executable, str(Path(root) / DECK), f"--path={gds}", f"--topcell={top}",
               f"--run_dir={run_dir}", "--no_density", f"--mp={cores}", "--density_thr=1"]
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(run_dir).parent / f"{top.removeprefix('embias_')}_drc.log").write_text(log)
    crashed = crashed_tables(log)
    if crashed:
        raise CheckError(f"tables of the kit's deck did not finish: {', '.join(crashed)}")
    reports = sorted(Path(run_dir).glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise CheckError(f"the deck left {len(reports)} full reports in {run_dir} (exit {result.returncode})")
    return reports[0], result.returncode


def verdict(name, counts, code, subject, passed):
    """Prints the markers per rule and the verdict line; 1 on any marker or a failed deck, else 0."""
    for rule, count in sorted(counts.items()):
        print(f"  {rule}: {count}")
    if counts or code != 0:
        print(f"{name} FAIL {sum(counts.values())} markers in {subject} (deck exit {code})")
        return 1
    print(f"{name} PASS {passed}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Kit DRC of the two-row arrays of every leaf.")
    parser.add_argument("--out", default="build/arrays")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{TOP}.gds"
    names = arrays.write(gds)
    try:
        report, code = run_deck(gds.resolve(), (out / "drc").resolve(), args.cores)
        counts = read_report(report)
    except CheckError as error:
        print(f"ARRAYS DRC ERROR {error}")
        return 2
    return verdict("ARRAYS DRC", counts, code, f"the arrays of {', '.join(names)}",
                   f"two-row arrays of {', '.join(names)}, each also with fill beside the ring-ends and between slices")


if __name__ == "__main__":
    sys.exit(main())
