"""CPU time of the benches"""

import atexit
import re
import resource
import sys
from pathlib import Path

FIGURE = "bench_cpu_minutes"
LINE = re.compile(rf"^{FIGURE} = (\S+)\s*$", re.M)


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
    if not value >= 0:
        raise ReportError(f"{FIGURE} = {value} is not a CPU time")
    return value


def collect(folder):
    """Rows of (configuration, bench, where, minutes or None) from a sign-off run's command logs"""
    rows = []
    for log in sorted(Path(folder).glob("*/spec/*/*/command.log")):
        where, bench, configuration = log.parent.name, log.parent.parent.name, log.parents[3].name
        rows.append((configuration, bench, where, bench_minutes(log.read_text(errors="replace"))))
    return rows


def report(folder):
    rows = collect(folder)
    if not rows:
        raise ReportError(f"no bench logs under {folder}")
    total = 0.0
    print(f"{'configuration':14} {'bench':10} {'where':24} CPU minutes")
    for configuration, bench, where, value in rows:
        shown = "not printed" if value is None else f"{value:.1f}"
        print(f"{configuration:14} {bench:10} {where:24} {shown}")
        total += value or 0.0
    missing = sum(value is None for *_, value in rows)
    print(f"total CPU minutes of the benches: {total:.1f} over {len(rows)} runs"
          + (f", {missing} runs without a CPU figure" if missing else ""))
    return total


if __name__ == "__main__":
    try:
        report(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    except ReportError as error:
        print(f"cpu: {error}", file=sys.stderr)
        sys.exit(1)
