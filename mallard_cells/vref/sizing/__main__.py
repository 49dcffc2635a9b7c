from __future__ import annotations

import argparse
import json
import os
import pickle
import sys
from pathlib import Path

from .report import insert_section, redraw, redrawn_section, render, write_sizing
from .study import BUILD, run_study

SIZING = Path("cells/vref/sizing.json")
REPORT = Path("doc/vref_sizing.rst")
RESULTS = BUILD / "study.pickle"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m mallard_cells.vref.sizing",
                                     description="sizing study of the voltage reference")
    parser.add_argument("--workers", type=int, default=max(1, min(8, os.cpu_count() or 1)))
    parser.add_argument("--population", type=int, default=32)
    parser.add_argument("--generations", type=int, default=12)
    parser.add_argument("--variant-population", type=int, default=24)
    parser.add_argument("--variant-generations", type=int, default=6)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--resume", action="store_true",
                        help="take the stage-one variants from the last run's checkpoint and run stage two again")
    parser.add_argument("--render", action="store_true",
                        help="rewrite the table and the report from the last run's results, running nothing")
    parser.add_argument("--redraw", action="store_true",
                        help="draw the committed sizes again: junctions and pockets, no search")
    parser.add_argument("--repeat", type=int, nargs="+", metavar="WORKERS",
                        help="run one short search at each worker count and compare the rankings")
    args = parser.parse_args(argv)

    if args.repeat:
        from .study import repeat_search
        found = repeat_search(args.repeat, args.variant_population, 2, args.seed,
                              log=lambda text: print(text, flush=True))
        for workers, ranking in found["rankings"].items():
            print(f"{workers} workers: {len(ranking)} candidates, best {ranking[0][0]} score {ranking[0][2]:.3f}")
        print("rankings agree" if found["same"] else "rankings differ")
        return 0 if found["same"] else 1

    if args.redraw:
        table, changed = redraw(json.loads(SIZING.read_text()))
        SIZING.write_text(json.dumps(table, indent=1) + "\n")
        REPORT.write_text(insert_section(REPORT.read_text(), redrawn_section(table)))
        print(f"sizing: {SIZING} redrawn; changed: {', '.join(changed) or 'nothing'}")
        return 0

    if args.render:
        if not RESULTS.exists():
            print(f"sizing: {RESULTS} does not exist; run the study first", file=sys.stderr)
            return 1
        report = pickle.loads(RESULTS.read_bytes())
    else:
        report = run_study(args.workers, args.population, args.generations, args.variant_population,
                           args.variant_generations, args.seed, log=lambda text: print(text, flush=True),
                           resume=args.resume)
        RESULTS.write_bytes(pickle.dumps(report))
    write_sizing(report, SIZING)
    REPORT.write_text(render(report))
    saved = {key: value for key, value in report.items() if key not in ("sizing", "devices")}
    (BUILD / "study.json").write_text(json.dumps(saved, indent=1, default=str) + "\n")
    if args.render:
        print(f"sizing: {SIZING} and {REPORT} rewritten from {RESULTS}")
    else:
        print(f"sizing: {SIZING} and {REPORT} written in {report['seconds'] / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
