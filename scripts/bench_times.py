"""Time of each bench run of the last sign-off run (design review R9), from its run folder.

Each run is one single-threaded ngspice (plus its post script): its time is taken from the
folder's files, from run.log.cmd (written when the run starts) to the newest file (written when
it ends). On a loaded machine this wall time is at least the run's core time. Prints one line a
bench and corner, each bench's sum, and the total, in minutes, over every run folder named
(build/signoff/pufcyc by default; the drawn blocks' configurations too, when given).
"""
import sys
from collections import defaultdict
from pathlib import Path

roots = [Path(a) for a in sys.argv[1:]] or [Path("build/signoff/pufcyc")]
runs = []
for root in roots:
    found = sorted(root.glob("spec/*/*/run.log.cmd")) + \
        sorted(root.glob("faults/*/run/spec/*/*/run.log.cmd"))
    if not found:
        sys.exit(f"no runs under {root}")
    runs += [(root, cmd) for cmd in found]
per_bench = defaultdict(float)
for root, cmd in runs:
    folder = cmd.parent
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
