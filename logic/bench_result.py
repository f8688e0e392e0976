"""Failures of the logic bench and the reset test.

Usage: python3 logic/bench_result.py BENCH_LOG RESET_LOG

Prints the misses that the two logs list and failures = N, the failed checks of
the self-checking bench plus the failed checks and unknown outputs of the reset
test. Exits 1 when a log lacks a summary line, repeats one, or holds an error.
"""

import re
import sys
from pathlib import Path

BENCH_KEYS = ("checks", "failed_checks")
RESET_KEYS = ("checks", "failed_checks", "unknown_outputs")

SUMMARY = re.compile(r"^(\w+) = (\S+)$")
ERROR = re.compile(r"\b(error|fatal)\b|segmentation fault", re.IGNORECASE)
LISTED = ("miss ", "unknown output ")


class ResultError(Exception):
    pass


def read_log(path, keys):
    """(summary counts, listed misses) of one log."""
    counts = {}
    listed = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith(LISTED):
            listed.append(line)
            continue
        if ERROR.search(line):
            raise ResultError(f"{path}:{number}: {line}")
        match = SUMMARY.match(line)
        if not match or match.group(1) not in keys:
            continue
        name, value = match.groups()
        if name in counts:
            raise ResultError(f"{path}:{number}: {name} given twice")
        if not value.isdigit():
            raise ResultError(f"{path}:{number}: {name} is not a count: {value!r}")
        counts[name] = int(value)
    missing = [key for key in keys if key not in counts]
    if missing:
        raise ResultError(f"{path}: no {', '.join(missing)} (the run did not finish)")
    if counts["checks"] == 0:
        raise ResultError(f"{path}: no check was made")
    if counts["failed_checks"] > counts["checks"]:
        raise ResultError(f"{path}: more failed checks than checks")
    return counts, listed


def failures(bench_log, reset_log):
    bench, bench_listed = read_log(bench_log, BENCH_KEYS)
    reset, reset_listed = read_log(reset_log, RESET_KEYS)
    total = bench["failed_checks"] + reset["failed_checks"] + reset["unknown_outputs"]
    return total, bench_listed + reset_listed


def main(argv):
    if len(argv) != 3:
        print("usage: bench_result.py BENCH_LOG RESET_LOG", file=sys.stderr)
        return 2
    try:
        total, listed = failures(argv[1], argv[2])
    except (OSError, UnicodeDecodeError, ResultError) as error:
        print(f"bench_result: {error}", file=sys.stderr)
        return 1
    for line in listed:
        print(line)
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
