"""CPU time of the benches"""

import atexit
import re
import resource
import sys
from collections import defaultdict
from pathlib import Path

FIGURE = "bench_cpu_minutes"
LINE = re.compile(rf"^{FIGURE} = (\S+)\s*$", re.M)

# A sign-off run keeps each bench run's log at CONFIG/spec/BENCH/WHERE/command.log, and each
# fault's reruns at CONFIG/faults/FAULT/run/spec/BENCH/WHERE/command.log.
BENCH_LOGS = "*/spec/*/*/command.log"
FAULT_LOGS = "*/faults/*/run/spec/*/*/command.log"


class ReportError(RuntimeError):
    pass


def minutes():
    """CPU minutes of this process and every child it has waited for"""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def print_minutes():
    print(f"{FIGURE} = {minutes():.3f}", flush=True)


def print_at_exit():
    """Print the CPU minutes of the bench when it ends, whether it passes or fails"""
    atexit.register(print_minutes)


def bench_minutes(text):
    """The last CPU figure that a bench log prints, or None when it prints none"""
    found = LINE.findall(text)
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError:
        raise ReportError(f"unreadable {FIGURE} value {found[-1]!r}") from None
    if not value >= 0 or value == float("inf"):
        raise ReportError(f"{FIGURE} = {value} is not a CPU time")
    return value


def collect(folder):
    """Rows of (configuration, fault or None, bench, where, log) for every bench run of a sign-off run"""
    folder = Path(folder)
    rows = []
    for log in sorted(folder.glob(BENCH_LOGS)):
        rows.append((log.parents[3].name, None, log.parent.parent.name, log.parent.name, log))
    for log in sorted(folder.glob(FAULT_LOGS)):
        rows.append((log.parents[6].name, log.parents[4].name, log.parent.parent.name, log.parent.name, log))
    return rows


def read_minutes(log):
    try:
        return bench_minutes(Path(log).read_text(errors="replace"))
    except ReportError as error:
        raise ReportError(f"{log}: {error}") from None


def report(folder):
    """Print the CPU minutes of every bench run, each bench, each fault and the total; return the total

    Every run must print its figure, since a run without one would count as no time at all.
    """
    rows = collect(folder)
    if not rows:
        raise ReportError(f"no bench logs under {folder}")

    # List every run
    print(f"{'configuration':14} {'fault':26} {'bench':8} {'where':26} CPU minutes")
    missing = []
    benches, faults = defaultdict(float), defaultdict(float)
    for configuration, fault, bench, where, log in rows:
        value = read_minutes(log)
        print(f"{configuration:14} {fault or '-':26} {bench:8} {where:26} "
              + ("not printed" if value is None else f"{value:.1f}"))
        if value is None:
            missing.append(log)
        elif fault:
            faults[(configuration, fault)] += value
        else:
            benches[(configuration, bench)] += value

    # Sum by bench and by fault
    for (configuration, bench), value in sorted(benches.items()):
        print(f"bench {configuration}/{bench}: {value:.1f} CPU minutes")
    for (configuration, fault), value in sorted(faults.items()):
        print(f"fault {configuration}/{fault}: {value:.1f} CPU minutes")
    bench_total, fault_total = sum(benches.values()), sum(faults.values())
    total = bench_total + fault_total
    print(f"benches {bench_total:.1f}, faults {fault_total:.1f}, total {total:.1f} CPU minutes over {len(rows)} runs")
    if missing:
        raise ReportError(f"{len(missing)} of {len(rows)} bench runs printed no {FIGURE}, so the total is not known "
                          f"(first {missing[0]})")
    return total


if __name__ == "__main__":
    try:
        report(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    except ReportError as error:
        print(f"cpu: {error}", file=sys.stderr)
        sys.exit(1)
