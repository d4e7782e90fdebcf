import os
import queue
import re
import subprocess
import threading
import tomllib
from dataclasses import dataclass

import numpy as np

OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
LIMIT = 900  # s

# a measure out of its interval is left to the caller, which finds the value
# missing, because the write bench expects one whenever a write fails
FAILED = re.compile(r"^[ \t]*(error|fatal)\b(?!:\s*measure\s)|timestep too small|simulation\(s\) aborted|"
                    r"no such command|unable to open|could not find a valid modelname|singular matrix", re.I | re.M)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def corners(path):
    with open(path, "rb") as f:
        entries = tomllib.load(f).get("corner", [])
    return [Corner(entry["name"], entry.get("process", entry["name"]), float(entry["vdd"]), float(entry["temp"]),
                   entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ")) for entry in entries]


def kit():
    return os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", "ihp-sg13g2", "libs.tech", "ngspice")


# the same sections and order as signoff's own decks
def header(corner):
    models = os.path.join(kit(), "models")
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = (("MOSlv", "mos_" + corner.process), ("MOShv", "mos_" + corner.process), ("RES", "res_" + corner.res),
                ("CAP", "cap_" + corner.cap), ("HBT", "hbt_" + corner.hbt), ("DIO", "dio_" + diode))
    lines = [".lib %s/corner%s.lib %s" % (models, part, section) for part, section in sections]
    lines += [".include %s/sg13g2_bondpad.lib" % models, ".option seed=1",
              ".temp %g" % corner.temp, ".param vdd=%g" % corner.vdd]
    return lines


def spiceinit():
    lines = ["set num_threads=1"]
    for name in OSDI:
        path = os.path.join(kit(), "osdi", name + ".osdi")
        if not os.path.isfile(path):
            raise SpiceError("kit OSDI model missing: %s" % path)
        lines.append("osdi %s" % path)
    return "\n".join(lines) + "\n"


def deck(lines):
    return "\n".join(lines) + "\n.end\n"


def prepare(folder, text, name, init):
    """Writes the deck and, with init, the kit's start-up file, and returns the environment for ngspice."""
    os.makedirs(folder, exist_ok=True)
    # wrdata files of an earlier run would be read as this one's
    for old in os.listdir(folder):
        if old.endswith(".txt"):
            os.remove(os.path.join(folder, old))
    env = dict(os.environ)
    if init:
        with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as f:
            f.write(spiceinit())
        env["SPICE_USERINIT_DIR"] = folder
    with open(os.path.join(folder, name), "w", encoding="utf-8") as f:
        f.write(text)
    return env


def failure(text):
    found = FAILED.search(text)
    if found:
        return text[text.rfind("\n", 0, found.end()) + 1:].split("\n", 1)[0].strip()
    return None


def run(folder, text, name="deck.cir", init=True, limit=LIMIT):
    """Runs one deck in batch mode and returns the standard output. The folder keeps the deck and ngspice.log.

    Without init the start-up file comes from the caller's environment, as
    under signoff, which sets its own."""
    env = prepare(folder, text, name, init)
    log = os.path.join(folder, "ngspice.log")
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=limit)
    except FileNotFoundError:
        raise SpiceError("ngspice not found")
    except subprocess.TimeoutExpired as expired:
        with open(log, "w", encoding="utf-8") as f:
            for part in (expired.stdout, expired.stderr):
                f.write(part.decode(errors="replace") if isinstance(part, bytes) else part or "")
        raise SpiceError("ngspice ran past the limit of %g s in %s" % (limit, folder))
    said = done.stdout + done.stderr
    with open(log, "w", encoding="utf-8") as f:
        f.write(said)
    reasons = ["exit status %d" % done.returncode] if done.returncode else []
    if found := failure(said):
        reasons.append(found)
    if reasons:
        raise SpiceError("ngspice failed in %s: %s" % (folder, ", ".join(reasons)))
    return done.stdout


class Session:
    """One ngspice process in pipe mode, so that a search loads the models once and picks each run from the last."""

    def __init__(self, folder, lines):
        self.folder, self.count = folder, 0
        env = prepare(folder, deck(lines), "deck.cir", True)
        self.log = open(os.path.join(folder, "ngspice.log"), "w", encoding="utf-8")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", "deck.cir"], cwd=folder, env=env, text=True, bufsize=1,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            self.log.close()
            raise SpiceError("ngspice not found")
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.command(["set noaskquit"])

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, commands):
        """Send the commands and wait for them to finish; returns what ngspice printed."""
        self.count += 1
        mark = "@@done%d" % self.count
        try:
            self.process.stdin.write("\n".join([*commands, "echo " + mark]) + "\n")
            self.process.stdin.flush()
        except OSError:
            raise SpiceError("ngspice stopped in %s" % self.folder)
        said = []
        while True:
            try:
                line = self.lines.get(timeout=LIMIT)
            except queue.Empty:
                raise SpiceError("ngspice ran past the limit of %g s in %s" % (LIMIT, self.folder))
            if line is None:
                raise SpiceError("ngspice stopped in %s" % self.folder)
            self.log.write(line)
            if line.strip() == mark:
                break
            said.append(line)
        text = "".join(said)
        if found := failure(text):
            raise SpiceError("ngspice failed in %s: %s" % (self.folder, found))
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def waves(path, names):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise SpiceError("%s has %d columns, not %d" % (path, data.shape[1], len(names) + 1))
    return data[:, 0], dict(zip(names, data[:, 1:].T))


def printed(text):
    return {match[1].lower(): float(match[2]) for match in
            re.finditer(r"^(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", text, re.M)}


def crossing(time, volts, level, rising, after=0.0):
    over = (volts - level) * (1 if rising else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0) & (time[1:] > after))
    if not len(at):
        return None
    k = at[0]
    return float(time[k] + (time[k + 1] - time[k]) * over[k] / (over[k] - over[k + 1]))


def charge(time, amperes, after=0.0):
    """What a source delivered from the time after, less its standing current at the end."""
    kept = time >= after
    time, flowing = time[kept], -(amperes[kept] - amperes[-1])
    return float(np.sum((flowing[1:] + flowing[:-1]) / 2 * np.diff(time)))
