"""CPU time of each bench in a signoff run, from the ngspice processes seen in /proc.

`watch FILE` samples every ngspice process twice a second until the file FILE.stop appears,
and keeps each process's last user plus system time with the run folder it worked in.
`report FILE` prints the sum for each bench. A run's last half second before it exits is not
seen, so the sums are a little low.
"""

import argparse
import os
import re
import sys
import time

RUN_FOLDER = re.compile(r"/spec/(?P<bench>[^/]+)/(?P<run>[^/]+)/?$")
POLL_SECONDS = 0.5
MAX_POLLS = 30000


class CpuTimeError(ValueError):
    pass


def stat_ticks(text):
    """User plus system clock ticks from the text of /proc/PID/stat."""
    # the command name sits in parentheses and may hold spaces or parentheses itself
    close = text.rfind(")")
    if close < 0:
        raise CpuTimeError("no command name in stat line")
    fields = text[close + 2:].split()
    if len(fields) < 13:
        raise CpuTimeError("stat line too short")
    try:
        return int(fields[11]) + int(fields[12])
    except ValueError as error:
        raise CpuTimeError(f"bad tick fields: {error}") from error


def bench_of(folder):
    """(bench, run) from a signoff run folder, or None for any other folder.

    Runs outside the main run's own folder (a planted fault's copy, say) get '_copy' after the bench.
    """
    match = RUN_FOLDER.search(folder)
    if not match:
        return None
    main = folder[:match.start()].endswith("/build/signoff/arbringswitch")
    return (match["bench"] if main else match["bench"] + "_copy", match["run"])


def _sample(seen, proc="/proc"):
    for entry in os.listdir(proc):
        if not entry.isdigit():
            continue
        try:
            with open(os.path.join(proc, entry, "comm")) as handle:
                if handle.read().strip() != "ngspice":
                    continue
            folder = os.readlink(os.path.join(proc, entry, "cwd"))
            with open(os.path.join(proc, entry, "stat")) as handle:
                ticks = stat_ticks(handle.read())
        except (FileNotFoundError, ProcessLookupError, PermissionError):
            continue
        place = bench_of(folder)
        if place:
            seen[int(entry)] = (place[0], place[1], ticks)


def watch(path):
    seen = {}
    for _ in range(MAX_POLLS):
        _sample(seen)
        if os.path.exists(path + ".stop"):
            break
        time.sleep(POLL_SECONDS)
    with open(path, "w") as handle:
        handle.write(f"# pid bench run ticks, {os.sysconf('SC_CLK_TCK')} ticks a second\n")
        for pid, (bench, run, ticks) in sorted(seen.items()):
            handle.write(f"{pid} {bench} {run} {ticks}\n")


def read_log(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("# pid bench run ticks,"):
        raise CpuTimeError(f"{path}: missing header")
    rate = int(lines[0].split(",")[1].split()[0])
    runs = []
    for line in lines[1:]:
        parts = line.split()
        if len(parts) != 4:
            raise CpuTimeError(f"{path}: bad line {line!r}")
        runs.append((parts[1], parts[2], int(parts[3]) / rate))
    return runs


def per_bench(runs):
    """{bench: (ngspice runs, CPU seconds)}, benches in name order."""
    totals = {}
    for bench, _run, seconds in runs:
        count, total = totals.get(bench, (0, 0.0))
        totals[bench] = (count + 1, total + seconds)
    return dict(sorted(totals.items()))


def report(path):
    runs = read_log(path)
    if not runs:
        raise CpuTimeError(f"{path}: no ngspice run was seen")
    for bench, (count, seconds) in per_bench(runs).items():
        print(f"  {bench:12s} {count:4d} ngspice runs  {seconds / 60:7.1f} CPU-min")
    total = sum(seconds for _bench, _run, seconds in runs)
    print(f"  {'all':12s} {len(runs):4d} ngspice runs  {total / 60:7.1f} CPU-min")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("action", choices=["watch", "report"])
    parser.add_argument("file")
    args = parser.parse_args(argv)
    if args.action == "watch":
        watch(args.file)
    else:
        report(args.file)
    return 0


if __name__ == "__main__":
    sys.exit(main())
