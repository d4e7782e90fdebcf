import argparse
import re
import sys
from pathlib import Path

TCLTEST_TOTAL = re.compile(r"^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$")
UNITTEST_RAN = re.compile(r"^Ran (\d+) tests? in \S+s$")
UNITTEST_RESULT = re.compile(r"^(OK|FAILED)(?: \((.*)\))?$")
UNITTEST_KEYS = {"failures", "errors", "unexpected successes", "skipped", "expected failures"}


class Unreadable(Exception):
    pass


def tcltest_counts(text):
    lines = text.splitlines()
    totals = [match for match in map(TCLTEST_TOTAL.match, lines) if match]
    if len(totals) != 1:
        raise Unreadable(f"{len(totals)} tcltest total lines, not 1")
    total, passed, skipped, failed = map(int, totals[0].groups())
    if passed + skipped + failed != total:
        raise Unreadable(f"tcltest total {total} is not the sum of its parts")

    # a test file that stops with an error leaves its tests out of the totals
    failed += sum(line.startswith("Test file error: ") for line in lines)
    return passed, failed, skipped


def unittest_counts(text):
    lines = text.splitlines()
    ran = [index for index, line in enumerate(lines) if UNITTEST_RAN.match(line)]
    if len(ran) != 1:
        raise Unreadable(f"{len(ran)} unittest 'Ran' lines, not 1")
    following = [line for line in lines[ran[0] + 1:] if line.strip()]
    result = UNITTEST_RESULT.match(following[0]) if following else None
    if not result:
        raise Unreadable("no OK or FAILED after the 'Ran' line")

    counts = dict.fromkeys(UNITTEST_KEYS, 0)
    for item in (result.group(2) or "").split(", "):
        if not item:
            continue
        key, _, value = item.partition("=")
        if key not in UNITTEST_KEYS or not value.isdigit():
            raise Unreadable(f"unknown unittest count {item!r}")
        counts[key] = int(value)
    failed = counts["failures"] + counts["errors"] + counts["unexpected successes"]
    skipped = counts["skipped"] + counts["expected failures"]
    if (result.group(1) == "FAILED") != (failed > 0):
        raise Unreadable(f"{result.group(1)} with {failed} failed")

    # an error in a class set-up is counted without a test that ran
    passed = max(0, int(UNITTEST_RAN.match(lines[ran[0]]).group(1)) - failed - skipped)
    return passed, failed, skipped


READERS = {"tcltest": tcltest_counts, "unittest": unittest_counts}


def judge(log):
    kind, _, name = log.stem.partition("-")
    try:
        status = int(log.with_suffix(".status").read_text())
    except (OSError, ValueError):
        status = None

    note = ""
    passed = failed = skipped = 0
    if kind == "check":
        passed = int(status == 0)
    elif kind in READERS:
        try:
            passed, failed, skipped = READERS[kind](log.read_text(errors="replace"))
        except Unreadable as problem:
            passed, failed, skipped = 0, 1, 0
            note = f"summary unreadable: {problem}"
    else:
        failed, note = 1, f"unknown suite kind {kind!r}"

    if status is None:
        note = note or "no exit status, so the suite did not finish"
    elif status != 0 and not note and failed == 0:
        note = f"exit status {status}" + ("" if kind == "check" else " with no failed test")
    if status != 0 and failed == 0:
        failed = 1
    if failed:
        note = f"{note} ({log})" if note else f"see {log}"
    return dict(kind=kind, name=name, passed=passed, failed=failed, skipped=skipped, note=note)


def main(argv=None):
    parser = argparse.ArgumentParser(description="totals of the unit suites kept in a folder")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--total", action="store_true", help="print the totals line alone")
    args = parser.parse_args(argv)

    logs = sorted(args.folder.glob("*.log")) if args.folder.is_dir() else []
    suites = [judge(log) for log in logs]
    if not suites:
        suites = [dict(kind="none", name="", passed=0, failed=1, skipped=0, note=f"no suite output in {args.folder}")]

    if not args.total:
        for suite in suites:
            print("{kind:8} {name:16} passed {passed:4}  failed {failed:3}  skipped {skipped:3}  {note}"
                  .format(**suite).rstrip())
    passed = sum(suite["passed"] for suite in suites)
    failed = sum(suite["failed"] for suite in suites)
    print(f"unit: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
