import hashlib
import struct
import sys
from pathlib import Path

HEADER, BGNLIB, ENDLIB, BGNSTR = 0x00, 0x01, 0x04, 0x05
# Magic stamps BGNLIB and BGNSTR with the time of writing, so two builds of
# one layout differ there only. The sums are taken with the stamps zeroed.
STAMPED = (BGNLIB, BGNSTR)
STAMP_BYTES = 24
FOLDERS = ("gds", "cases/gds", "parts/gds")


class GdsError(Exception):
    pass


def unstamped(data):
    out = bytearray()
    offset = 0
    ended = False
    while offset < len(data):
        if ended:
            # a stream may be padded after ENDLIB, with zeros only
            if any(data[offset:]):
                raise GdsError(f"bytes other than padding after ENDLIB at {offset}")
            break
        if offset + 4 > len(data):
            raise GdsError(f"record header cut short at {offset}")
        length, kind = struct.unpack(">HB", data[offset:offset + 3])
        if length < 4 or length % 2 or offset + length > len(data):
            raise GdsError(f"record of length {length} at {offset} does not fit the file")
        if offset == 0 and kind != HEADER:
            raise GdsError("the file does not begin with a HEADER record")
        record = bytearray(data[offset:offset + length])
        if kind in STAMPED:
            if length != 4 + STAMP_BYTES:
                raise GdsError(f"date record of length {length} at {offset}")
            record[4:] = bytes(STAMP_BYTES)
        out += record
        ended = kind == ENDLIB
        offset += length
    if not ended:
        raise GdsError("no ENDLIB record")
    return bytes(out)


def checksum(path):
    return hashlib.sha256(unstamped(Path(path).read_bytes())).hexdigest()


def sums(build):
    build = Path(build)
    found = {}
    for folder in FOLDERS:
        for path in sorted((build / folder).glob("*.gds")):
            found[str(path.relative_to(build))] = checksum(path)
    if not found:
        raise GdsError(f"no GDS under {build}/{{{','.join(FOLDERS)}}}")
    return found


def read_list(path):
    listed = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or len(fields[0]) != 64 or any(c not in "0123456789abcdef" for c in fields[0]):
            raise GdsError(f"{path}:{number}: expected a sha256 sum and a path, got {line!r}")
        if fields[1] in listed:
            raise GdsError(f"{path}:{number}: {fields[1]} is listed twice")
        listed[fields[1]] = fields[0]
    if not listed:
        raise GdsError(f"{path} lists no GDS")
    return listed


def compare(listed, found):
    lines = []
    for name in sorted(set(listed) | set(found)):
        if name not in found:
            lines.append(f"missing {name}: listed but not built")
        elif name not in listed:
            lines.append(f"unlisted {name}: built but not in the list")
        elif listed[name] != found[name]:
            lines.append(f"differs {name}")
    return lines


def main(argv):
    if len(argv) != 4 or argv[1] not in ("write", "compare"):
        print("usage: gds_sums.py write|compare LIST BUILD", file=sys.stderr)
        return 2
    command, list_path, build = argv[1:]
    try:
        found = sums(build)
        if command == "write":
            with open(list_path, "w") as out:
                out.write(f"# written by tests/gds_sums.py write from {build}; sha256 with the date stamps zeroed\n")
                for name, digest in found.items():
                    out.write(f"{digest}  {name}\n")
            print(f"gds_sums: {len(found)} sums written to {list_path}")
            return 0
        lines = compare(read_list(list_path), found)
    except (GdsError, OSError) as error:
        print(f"gds_sums: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"gds_sums: {line}")
    if lines:
        print(f"gds_sums: {len(lines)} of {len(found)} GDS files differ from {list_path}")
        return 1
    print(f"gds_sums: {len(found)} GDS files match {list_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
