#!/usr/bin/env python3
# Batched against per-candidate device tables

import argparse
import shutil
import sys
from pathlib import Path

from fukrel import characterise, grid, kit as kit_module, provenance, spice

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time one batched ngspice process against one process a candidate")
    parser.add_argument("--grid", default="sizing/candidates.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=4, help="per-candidate processes at once")
    parser.add_argument("--work", default=str(ROOT / "build" / "benchmark"))
    args = parser.parse_args(argv)

    loaded = grid.load(args.grid)
    kit = kit_module.load("sky130A")
    placed = characterise.place(loaded.candidates, kit)
    if len(placed) < 100:
        print(f"benchmark: the grid holds {len(placed)} candidates, at least 100 are needed")
        return 1
    work = Path(args.work)
    shutil.rmtree(work, ignore_errors=True)

    # run every candidate in one process
    print(f"benchmark: {len(placed)} candidates at {args.corner} in one process")
    batched = spice.Run("batched", characterise.deck(placed, loaded.bias, kit, args.corner, "benchmark, batched"),
                        work / "batched")
    text = spice.execute(batched)
    batched_rows = characterise.parse(batched, text, placed, loaded.bias, args.corner, kit)

    # run each candidate in its own process
    print(f"benchmark: {len(placed)} candidates at {args.corner}, one process each, {args.jobs} at once")
    singles = []
    for item in placed:
        alone = characterise.Placed(1, item.candidate, item.facts, item.instances)
        name = f"single{item.index}"
        singles.append((item, alone, spice.Run(name, characterise.deck([alone], loaded.bias, kit, args.corner,
                                                                       f"benchmark, {item.candidate.name}"),
                                               work / name)))
    logs = spice.execute_all([run for _, _, run in singles], args.jobs, say=lambda line: None)
    single_rows = []
    for item, alone, run in singles:
        single_rows += characterise.parse(run, logs[run.name], [alone], loaded.bias, args.corner, kit)

    # compare the two tables, then the times
    worst = max(abs(a.gm_id / b.gm_id - 1) for a, b in zip(batched_rows, single_rows))
    single_seconds = sum(run.seconds for _, _, run in singles)
    print(f"benchmark: largest gm/ID difference between the two tables {worst * 100:.3f} %")
    print(f"benchmark: {provenance.stamp('scripts/benchmark_characterise.py')}")
    print(f"benchmark: batched {batched.seconds:.1f} s, per candidate {single_seconds:.1f} s in all "
          f"({single_seconds / len(singles):.2f} s each), ratio {single_seconds / batched.seconds:.1f}")
    return 0 if worst < 1e-3 else 1


if __name__ == "__main__":
    sys.exit(main())
