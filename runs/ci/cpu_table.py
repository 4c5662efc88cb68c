#!/usr/bin/env python3
"""CPU minutes per bench and corner of one signoff run, from ngspice's own CPU counts.

Usage: python3 runs/ci/cpu_table.py BUILD_SPEC_DIR  (for example build/signoff/adc/spec)

Each run folder's run.log holds one "Total analysis time (seconds)" line per transient that the
deck ends with `rusage all`; those seconds are getrusage CPU. A run folder without such a line
is listed as not counted.
"""
import collections
import pathlib
import re
import sys

spec = pathlib.Path(sys.argv[1])
minutes = collections.defaultdict(float)
runs = collections.Counter()
missing = collections.defaultdict(list)
for log in sorted(spec.glob("*/*/run.log")):
    bench, run = log.parts[-3], log.parts[-2]
    corner = re.sub(r"_(sample_\d+|temp_.*)$", "", run)
    seconds = [float(value) for value in re.findall(r"^Total analysis time \(seconds\) = (\S+)", log.read_text(errors="replace"), re.M)]
    if not seconds:
        missing[bench].append(run)
        continue
    minutes[bench, corner] += sum(seconds) / 60
    runs[bench, corner] += 1

print("| Bench | Corner | Runs | CPU minutes |")
print("|---|---|---|---|")
for (bench, corner), value in sorted(minutes.items()):
    print(f"| {bench} | {corner} | {runs[bench, corner]} | {value:.1f} |")
print(f"| all | | {sum(runs.values())} | {sum(minutes.values()):.1f} |")
for bench, names in sorted(missing.items()):
    print(f"\nnot counted, no CPU line: {bench} ({len(names)} runs)")
