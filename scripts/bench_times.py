"""Bench times of a sign-off run (design review R9), in minutes.

Usage: python scripts/bench_times.py [RUN_FOLDER ...]   (default build/signoff/pufcyc)
"""
import sys
from collections import defaultdict
from pathlib import Path

# the run folders of the drawn blocks' configurations may be named too
roots = [Path(a) for a in sys.argv[1:]] or [Path("build/signoff/pufcyc")]
runs = []
for root in roots:
    # a deck's run writes run.log.cmd first, a command bench's run command.log.cmd
    found = sorted(p for name in ("run.log.cmd", "command.log.cmd")
                   for pattern in (f"spec/*/*/{name}", f"faults/*/run/spec/*/*/{name}")
                   for p in root.glob(pattern))
    if not found:
        sys.exit(f"no runs under {root}")
    runs += [(root, cmd) for cmd in found]
per_bench = defaultdict(float)
for root, cmd in runs:
    folder = cmd.parent
    # one run (a single-threaded ngspice and its post script, or a command): its .cmd file
    # (written at the start) to the newest file (at the end); on a loaded machine at least the
    # run's core time; seq_flow runs two threads
    end = max(p.stat().st_mtime for p in folder.iterdir() if p.is_file())
    minutes = (end - cmd.stat().st_mtime) / 60
    rel = Path(root.name) / folder.relative_to(root)
    bench = "/".join(rel.parts[:-1])
    per_bench[bench] += minutes
    print(f"{str(rel):55s} {minutes:7.2f} min")
print()
for bench, minutes in sorted(per_bench.items()):
    print(f"{bench:45s} {minutes:7.2f} min")
print(f"{'total':45s} {sum(per_bench.values()):7.2f} min")
