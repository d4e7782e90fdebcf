"""Exit 1 when every cell of the new GDS folder equals the old one, so that a
fault whose patch changed nothing in the layouts is seen."""

import glob
import os
import sys

import klayout.db as db


def differs(old_path, new_path):
    old = db.Layout()
    old.read(old_path)
    new = db.Layout()
    new.read(new_path)
    diff = db.LayoutDiff()
    return not diff.compare(old, new, db.LayoutDiff.Verbose * 0)


def main(old_dir, new_dir):
    old_files = sorted(glob.glob(os.path.join(old_dir, "*.gds")))
    if not old_files:
        print(f"same_gds: no GDS in {old_dir}")
        return 2
    changed = []
    for old_path in old_files:
        new_path = os.path.join(new_dir, os.path.basename(old_path))
        if not os.path.exists(new_path):
            print(f"same_gds: {new_path} is missing")
            return 2
        if differs(old_path, new_path):
            changed.append(os.path.basename(old_path))
    if not changed:
        print("same_gds: the patched build gave the same layouts as the clean one")
        return 1
    print("same_gds: changed " + " ".join(changed))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: same_gds.py OLD_DIR NEW_DIR")
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
