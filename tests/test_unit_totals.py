import contextlib
import io
import os
import subprocess
import sys
import tempfile
import textwrap
import unittest
from pathlib import Path

sys.dont_write_bytecode = True

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

import unit_totals  # noqa: E402

TCLTEST_CLEAN = "Tests ended at Sun Dec 20 21:28:28 UTC 2026\nall.tcl:\tTotal\t240\tPassed\t239\tSkipped\t1\tFailed\t0\n"
TCLTEST_FAILED = textwrap.dedent("""\
    a.test
    ==== a-2 bad FAILED
    b.test
    Test file error: boom in b
    all.tcl:\tTotal\t3\tPassed\t1\tSkipped\t1\tFailed\t1
    Files with failing tests: a.test
    """)


class Folder:
    def __init__(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.path = Path(self.temporary.name)

    def suite(self, name, text, status):
        (self.path / f"{name}.log").write_text(text)
        if status is not None:
            (self.path / f"{name}.status").write_text(f"{status}\n")
        return self.path / f"{name}.log"

    def totals(self, *options):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = unit_totals.main([str(self.path), *options])
        return status, output.getvalue().splitlines()


class Readers(unittest.TestCase):
    def test_tcltest_clean(self):
        self.assertEqual(unit_totals.tcltest_counts(TCLTEST_CLEAN), (239, 0, 1))

    def test_tcltest_file_error_counts_as_failed(self):
        self.assertEqual(unit_totals.tcltest_counts(TCLTEST_FAILED), (1, 2, 1))

    def test_tcltest_garbled(self):
        for text in ("", "all.tcl: Total 3 Passed 3", TCLTEST_CLEAN + TCLTEST_CLEAN,
                     "all.tcl:\tTotal\t5\tPassed\t3\tSkipped\t0\tFailed\t1\n"):
            with self.subTest(text=text), self.assertRaises(unit_totals.Unreadable):
                unit_totals.tcltest_counts(text)

    def test_unittest_results(self):
        cases = {
            "Ran 4 tests in 0.2s\n\nOK\n": (4, 0, 0),
            "Ran 1 test in 0.0s\n\nOK (skipped=1)\n": (0, 0, 1),
            "Ran 9 tests in 1.5s\n\nFAILED (failures=1, errors=2, skipped=1)\n": (5, 3, 1),
            "Ran 0 tests in 0.0s\n\nFAILED (errors=1)\n": (0, 1, 0),
        }
        for text, counts in cases.items():
            with self.subTest(text=text):
                self.assertEqual(unit_totals.unittest_counts(text), counts)

    def test_unittest_garbled(self):
        for text in ("", "Ran 4 tests in 0.2s\n", "Ran 4 tests in 0.2s\n\nPASSED\n",
                     "Ran 4 tests in 0.2s\n\nFAILED\n", "Ran 4 tests in 0.2s\n\nOK (flaky=1)\n",
                     "Ran 2 tests in 0.1s\n\nOK\nRan 2 tests in 0.1s\n\nOK\n"):
            with self.subTest(text=text), self.assertRaises(unit_totals.Unreadable):
                unit_totals.unittest_counts(text)


class Judge(unittest.TestCase):
    def setUp(self):
        self.folder = Folder()
        self.addCleanup(self.folder.temporary.cleanup)

    def judge(self, name, text, status):
        suite = unit_totals.judge(self.folder.suite(name, text, status))
        return suite["passed"], suite["failed"], suite["skipped"]

    def test_garbled_summary_fails(self):
        self.assertEqual(self.judge("unittest-garbled", "Traceback (most recent call last):\n", 1), (0, 1, 0))
        self.assertEqual(self.judge("tcltest-garbled", "all.tcl: all test files passed\n", 0), (0, 1, 0))

    def test_missing_status_fails(self):
        self.assertEqual(self.judge("unittest-cut", "Ran 4 tests in 0.2s\n\nOK\n", None), (4, 1, 0))
        self.assertEqual(self.judge("check-cut", "", None), (0, 1, 0))

    def test_status_without_a_failed_test_fails(self):
        self.assertEqual(self.judge("tcltest-crash", TCLTEST_CLEAN, 1), (239, 1, 1))

    def test_failures_counted_whatever_the_status(self):
        text = "Ran 3 tests in 0.1s\n\nFAILED (failures=2)\n"
        self.assertEqual(self.judge("unittest-zero", text, 0), (1, 2, 0))

    def test_check_is_one_test(self):
        self.assertEqual(self.judge("check-good", "anything\n", 0), (1, 0, 0))
        self.assertEqual(self.judge("check-bad", "anything\n", 2), (0, 1, 0))

    def test_unknown_kind_fails(self):
        self.assertEqual(self.judge("pytest-x", "1 passed\n", 0), (0, 1, 0))


class RealOutput(unittest.TestCase):
    """Summaries of real runs, so that a change of format fails here."""

    def setUp(self):
        self.folder = Folder()
        self.addCleanup(self.folder.temporary.cleanup)

    def record(self, name, command, cwd):
        run = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                             env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"))
        return unit_totals.judge(self.folder.suite(name, run.stdout, run.returncode))

    def test_unittest_with_failures(self):
        with tempfile.TemporaryDirectory() as work:
            script = Path(work) / "cases.py"
            script.write_text(textwrap.dedent("""\
                import unittest

                class Cases(unittest.TestCase):
                    def test_good(self):
                        pass

                    def test_bad(self):
                        self.assertEqual(1, 2)

                    def test_error(self):
                        raise RuntimeError("boom")

                    @unittest.skip("not here")
                    def test_skipped(self):
                        pass

                unittest.main()
                """))
            suite = self.record("unittest-cases", [sys.executable, str(script)], work)
        self.assertEqual((suite["passed"], suite["failed"], suite["skipped"]), (1, 2, 1))

    def test_tcltest_with_failures(self):
        with tempfile.TemporaryDirectory() as work:
            Path(work, "a.test").write_text(textwrap.dedent("""\
                package require tcltest 2.2
                namespace import -force ::tcltest::*
                test a-1 {good} -body {expr 1} -result 1
                test a-2 {bad} -body {expr 1} -result 2
                test a-3 {skipped} -constraints nowhere -body {expr 1} -result 1
                cleanupTests
                """))
            Path(work, "b.test").write_text("error {stops before its totals}\n")
            command = ["tclsh", str(ROOT / "gentle" / "tests" / "all.tcl"), "-testdir", work]
            suite = self.record("tcltest-cases", command, work)
        self.assertEqual((suite["passed"], suite["failed"], suite["skipped"]), (1, 2, 1))


class Main(unittest.TestCase):
    def setUp(self):
        self.folder = Folder()
        self.addCleanup(self.folder.temporary.cleanup)

    def test_totals_line_last(self):
        self.folder.suite("tcltest-gentle", TCLTEST_CLEAN, 0)
        self.folder.suite("unittest-char", "Ran 9 tests in 1.5s\n\nFAILED (failures=1, errors=2, skipped=1)\n", 1)
        self.folder.suite("check-lefcheck", "lefcheck: 6 macros passed\n", 0)
        status, lines = self.folder.totals()
        self.assertEqual(status, 1)
        self.assertEqual(len(lines), 4)
        self.assertEqual(lines[-1], "unit: 245 passed, 3 failed")
        self.assertEqual(self.folder.totals("--total"), (1, ["unit: 245 passed, 3 failed"]))

    def test_all_passed(self):
        self.folder.suite("tcltest-gentle", TCLTEST_CLEAN, 0)
        self.assertEqual(self.folder.totals("--total"), (0, ["unit: 239 passed, 0 failed"]))

    def test_no_suites_fails(self):
        self.assertEqual(self.folder.totals("--total"), (1, ["unit: 0 passed, 1 failed"]))


if __name__ == "__main__":
    unittest.main()
