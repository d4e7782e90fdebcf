import contextlib
import io
import struct
import sys
import tempfile
import unittest
from pathlib import Path

sys.dont_write_bytecode = True

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

import gds_sums  # noqa: E402


def record(kind, data=b"", datatype=0):
    return struct.pack(">HBB", 4 + len(data), kind, datatype) + data


def stamp(year):
    return struct.pack(">12h", year, 12, 21, 1, 2, 3, year, 12, 21, 1, 2, 3)


def library(year=2026, x=100):
    body = record(0x00, struct.pack(">h", 600), 2)
    body += record(0x01, stamp(year), 2)
    body += record(0x02, b"LIB\0", 6)
    body += record(0x05, stamp(year), 2)
    body += record(0x06, b"TOP\0", 6)
    body += record(0x08)
    body += record(0x10, struct.pack(">10i", 0, 0, x, 0, x, 50, 0, 50, 0, 0), 3)
    body += record(0x11)
    body += record(0x07)
    body += record(0x04)
    return body


class Build:
    def __init__(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.path = Path(self.temporary.name)

    def gds(self, name, data, folder="gds"):
        (self.path / folder).mkdir(parents=True, exist_ok=True)
        (self.path / folder / name).write_bytes(data)

    def run(self, *arguments):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = gds_sums.main(["gds_sums.py", *arguments])
        return status, out.getvalue() + err.getvalue()


class Checksum(unittest.TestCase):
    def test_dates_are_ignored(self):
        self.assertEqual(gds_sums.unstamped(library(2025)), gds_sums.unstamped(library(2026)))

    def test_a_moved_edge_counts(self):
        self.assertNotEqual(gds_sums.unstamped(library(x=100)), gds_sums.unstamped(library(x=102)))

    def test_padding_after_endlib_is_kept_out(self):
        self.assertEqual(gds_sums.unstamped(library() + bytes(6)), gds_sums.unstamped(library()))

    def test_garbled_files_fail(self):
        whole = library()
        for name, data in [
            ("cut short", whole[:-6]),
            ("odd length", whole[:6] + struct.pack(">H", 7) + whole[8:]),
            ("no ENDLIB", whole[:-4]),
            ("not a stream", b"\x00\x08\x02\x06TOP\0" + whole),
            ("text after ENDLIB", whole + b"junk"),
            ("short date", record(0x00, b"\x02\x58", 2) + record(0x01, b"\0" * 4, 2) + record(0x04)),
        ]:
            with self.subTest(name), self.assertRaises(gds_sums.GdsError):
                gds_sums.unstamped(data)


class Compare(unittest.TestCase):
    def setUp(self):
        self.build = Build()
        self.addCleanup(self.build.temporary.cleanup)
        self.build.gds("cell.gds", library(2025))
        self.build.gds("case.gds", library(2025, x=200), "cases/gds")
        self.list = str(self.build.path / "sums.txt")
        self.assertEqual(self.build.run("write", self.list, str(self.build.path))[0], 0)

    def test_a_rebuild_with_new_dates_matches(self):
        self.build.gds("cell.gds", library(2026))
        status, text = self.build.run("compare", self.list, str(self.build.path))
        self.assertEqual(status, 0, text)
        self.assertIn("2 GDS files match", text)

    def test_a_changed_layout_fails_with_its_name(self):
        self.build.gds("case.gds", library(x=202), "cases/gds")
        status, text = self.build.run("compare", self.list, str(self.build.path))
        self.assertEqual(status, 1)
        self.assertIn("differs cases/gds/case.gds", text)

    def test_a_missing_gds_fails(self):
        (self.build.path / "gds" / "cell.gds").unlink()
        status, text = self.build.run("compare", self.list, str(self.build.path))
        self.assertEqual(status, 1)
        self.assertIn("missing gds/cell.gds", text)

    def test_an_unlisted_gds_fails(self):
        self.build.gds("new.gds", library())
        status, text = self.build.run("compare", self.list, str(self.build.path))
        self.assertEqual(status, 1)
        self.assertIn("unlisted gds/new.gds", text)

    def test_a_garbled_gds_fails(self):
        self.build.gds("cell.gds", library()[:-2])
        status, text = self.build.run("compare", self.list, str(self.build.path))
        self.assertEqual(status, 1)
        self.assertIn("cut short", text)

    def test_a_missing_or_garbled_list_fails(self):
        path = self.build.path / "bad.txt"
        status, text = self.build.run("compare", str(path), str(self.build.path))
        self.assertEqual(status, 1)
        for body in ["", "# only a comment\n", "abc gds/cell.gds\n", f"{'0' * 64}  gds/a.gds\n{'1' * 64}  gds/a.gds\n"]:
            with self.subTest(body=body):
                path.write_text(body)
                status, text = self.build.run("compare", str(path), str(self.build.path))
                self.assertEqual(status, 1, text)

    def test_an_empty_build_fails(self):
        empty = Build()
        self.addCleanup(empty.temporary.cleanup)
        status, text = empty.run("compare", self.list, str(empty.path))
        self.assertEqual(status, 1)
        self.assertIn("no GDS", text)

    def test_usage(self):
        self.assertEqual(self.build.run("check", self.list, str(self.build.path))[0], 2)


if __name__ == "__main__":
    unittest.main()
