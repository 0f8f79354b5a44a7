import argparse
import json
import sys
from pathlib import Path

import numpy as np


# Half of signoff's allowance, so that the step of our runs can never use up the margin against signoff's own.
LIMIT = 0.5


class StepCheckError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise StepCheckError(f"no characterisation {path}")
    try:
        figures = json.loads(path.read_text())
        figures["arcs"], figures["slews_ns"], figures["loads_pf"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise StepCheckError(f"{path} is not a characterisation ({error})") from None
    return figures


def compare(reference, candidate, percent=5.0, floor_ps=2.0):
    """Worst distance of candidate's delays and transitions from reference's, as a share of signoff's allowance."""
    if reference["slews_ns"] != candidate["slews_ns"] or reference["loads_pf"] != candidate["loads_pf"]:
        raise StepCheckError("the two characterisations are on different grids")
    worst = (0.0, None)
    for pin, edges in reference["arcs"].items():
        for edge, tables in edges.items():
            for kind in ("delay_ns", "transition_ns"):
                try:
                    ours = np.array(candidate["arcs"][pin][edge][kind]) * 1000
                except KeyError:
                    raise StepCheckError(f"the candidate has no {pin} {edge} {kind} table") from None
                theirs = np.array(tables[kind]) * 1000
                share = np.abs(ours - theirs) / np.maximum(percent / 100 * np.abs(theirs), floor_ps)
                i, j = np.unravel_index(np.argmax(share), share.shape)
                if share[i, j] > worst[0]:
                    worst = (float(share[i, j]), f"{pin} {edge} {kind} at {reference['slews_ns'][i]} ns, "
                                                 f"{reference['loads_pf'][j]} pF: {theirs[i, j]:.2f} against "
                                                 f"{ours[i, j]:.2f} ps")
    return worst


def main():
    parser = argparse.ArgumentParser(description="Compare two characterisations of one cell and corner.")
    parser.add_argument("reference")
    parser.add_argument("candidate")
    args = parser.parse_args()
    try:
        share, where = compare(load(args.reference), load(args.candidate))
    except StepCheckError as error:
        print(f"STEPCHECK ERROR {error}")
        return 2
    print(f"worst distance {share:.2f} of signoff's allowance (5 percent or 2 ps), at {where}")
    return 0 if share <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
