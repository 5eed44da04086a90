import os
import re
import shutil
import subprocess
import tomllib
from contextlib import nullcontext
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"unable to open|could not find a valid modelname|^too (few|many) parameters", re.I | re.M)
# A name = number line, or a measure's result with its at= or from= to= after it
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s+(?:at|from|to)=\s*[-+0-9.eE]+)*\s*$", re.M)
CROSSINGS = Path(__file__).resolve().parents[1] / "crossings" / "crossings.toml"
# The kit's corner sections in a header's .lib lines: the library's file and the key of crossings.toml for each
SECTIONS = {"cornerMOSlv.lib": ("mos", "process"), "cornerMOShv.lib": ("mos", "process"),
            "cornerDIO.lib": ("dio", "process"), "cornerRES.lib": ("res", "res"), "cornerCAP.lib": ("cap", "cap"),
            "cornerHBT.lib": ("hbt", "hbt")}
LIBRARY = re.compile(r"^(\.lib\s+\S*?(cornerMOSlv|cornerMOShv|cornerDIO|cornerRES|cornerCAP|cornerHBT)\.lib\s+)"
                     r"([a-z]+)_([a-z]+)(_mismatch)?\s*$", re.I)


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


@dataclass
class Corner:
    """The corner that signoff runs a command bench at, from its SIGNOFF_ variables."""

    name: str
    process: str
    vdd: float
    vdda: float
    temp: float
    seed: str
    folder: Path
    header: Path
    netlist: Path
    slots: object = None  # semaphore shared by runs that go side by side, one slot a simulation

    @classmethod
    def from_environment(cls):
        need = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_VDDA", "SIGNOFF_TEMP",
                "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
        if missing := [name for name in need if not os.environ.get(name)]:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_VDDA"]), float(os.environ["SIGNOFF_TEMP"]),
                   os.environ.get("SIGNOFF_SEED", ""), Path(os.environ["SIGNOFF_DIR"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))

    @staticmethod
    def cpu_seconds():
        """CPU time of this script and every simulation it has run."""
        used = os.times()
        return used.user + used.system + used.children_user + used.children_system

    def subfolder(self, name):
        """The same corner running its decks in a folder of its own inside this one, so that runs can go side by
        side. The kit's .spiceinit goes with it where the run folder holds one."""
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        init = self.folder / ".spiceinit"
        if init.exists():
            shutil.copy(init, folder / init.name)
        return replace(self, folder=folder)

    def crossing(self, name):
        """The same sample at one of the crossings of crossings/crossings.toml, in a folder of its own inside this
        one: its own header holds the crossing's MOS, resistor, capacitor, HBT and diode corners, temperature and
        supplies, with this sample's seed and mismatch."""
        found = [entry for entry in tomllib.loads(CROSSINGS.read_text())["corner"] if entry["name"] == name]
        if len(found) != 1:
            raise SimulationError(f"{CROSSINGS} holds {len(found)} crossings named {name}")
        entry = found[0]
        vdda = entry.get("params", {}).get("vdda")
        if vdda is None:
            raise SimulationError(f"crossing {name} sets no vdda")
        lines, replaced = [], set()
        for line in self.header.read_text().splitlines():
            library = LIBRARY.match(line)
            if library:
                prefix, kind = SECTIONS[library[2] + ".lib"]
                if library[3].lower() != prefix:
                    raise SimulationError(f"{self.header}: {line} is not a {prefix} section")
                line = f"{library[1]}{prefix}_{entry[kind]}{library[5] or ''}"
                replaced.add(library[2])
            elif line.startswith(".temp"):
                line, _ = f".temp {entry['temp']}", replaced.add("temp")
            elif line.startswith(".param vdd="):
                line, _ = f".param vdd={entry['vdd']}", replaced.add("vdd")
            elif line.startswith(".param vdda="):
                line, _ = f".param vdda={vdda}", replaced.add("vdda")
            lines.append(line)
        need = {name[:-4] for name in SECTIONS} | {"temp", "vdd", "vdda"}
        if missing := need - replaced:
            raise SimulationError(f"{self.header} sets no {', '.join(sorted(missing))}; the crossing cannot stand")
        folder = self.subfolder(name).folder
        header = folder / "header.spice"
        header.write_text("\n".join([f"* crossing {name}, from {self.header}", *lines]) + "\n")
        return replace(self, name=name, process=entry["process"], vdd=float(entry["vdd"]), vdda=float(vdda),
                       temp=float(entry["temp"]), folder=folder, header=header)

    def cases(self, assigned, carried_at=None):
        """The crossings of assigned ({sign-off corner: [crossing, ...]}) that this run carries: those of this
        corner. A bench that signoff runs at more than one temperature names the one whose run carries them, so
        that each case runs once."""
        names = {entry["name"] for entry in tomllib.loads(CROSSINGS.read_text())["corner"]}
        if unknown := [name for cases in assigned.values() for name in cases if name not in names]:
            raise SimulationError(f"no crossing {', '.join(unknown)} in {CROSSINGS}")
        if carried_at is not None and self.temp != carried_at:
            return []
        return list(assigned.get(self.name, []))

    def deck(self, title, body):
        """A whole deck: title, the corner's models and parameters, the cells, then the body."""
        return f"{title}\n.include \"{self.header}\"\n.include \"{self.netlist}\"\n{body}\n.end\n"

    def run(self, name, title, body, minutes=20, raw=False):
        """Run one deck in the bench's folder and return its log. Any error raises SimulationError. With raw, the
        run writes NAME.raw as it goes."""
        path = self.folder / f"{name}.sp"
        path.write_text(self.deck(title, body))
        return self.execute(name, raw, minutes)

    def run_deck(self, deck, minutes=20):
        """Run a plain deck file of the project, copied unchanged into the bench's folder, and return its log. The
        deck includes what it needs itself: $SIGNOFF_HEADER and $SIGNOFF_NETLIST, or a file that the bench writes
        into that folder. Any error raises SimulationError."""
        deck = Path(deck)
        if not deck.exists():
            raise SimulationError(f"{deck} does not exist")
        shutil.copy(deck, self.folder / deck.name)
        return self.execute(deck.stem, False, minutes)

    def execute(self, name, raw, minutes):
        command = ["ngspice", "-b", *(["-r", f"{name}.raw"] if raw else []), f"{name}.sp"]
        try:
            with self.slots or nullcontext():
                done = subprocess.run(command, cwd=self.folder, capture_output=True, text=True,
                                      timeout=60 * minutes)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{name}: ngspice ran over {minutes} minutes") from error
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        if done.returncode != 0 or FAILURE.search(log):
            found = FAILURE.search(log)
            raise SimulationError(f"{name}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'})"
                                  f"; see {self.folder / (name + '.log')}")
        return log


def values(log):
    """The 'name = number' lines of a log, by lower-case name; the last one wins."""
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}


def table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path} holds fewer than two rows")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def rawfile(path):
    """Vectors of a binary ngspice rawfile of real values, by lower-case name, and whether every point that the
    header promises is there. A run that is still going or was cut short has written a placeholder count, so the
    points are read up to the last whole one."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} holds no binary section")
    header = content[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [row.split()[1].lower() for row in header[index + 1:] if row.strip()]
            break
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path}: unreadable header ({error})") from error
    if fields.get("Flags") != "real" or count != len(names) or count < 2:
        raise SimulationError(f"{path}: {len(names)} names for {count} real variables, flags {fields.get('Flags')}")
    binary = content[marker + len(b"Binary:\n"):]
    values = np.frombuffer(binary[:len(binary) // 8 * 8], dtype="<f8")
    whole = values.size // count
    if whole < 2:
        raise SimulationError(f"{path} holds fewer than two points")
    data = values[:whole * count].reshape(whole, count)
    return {name: data[:, index].copy() for index, name in enumerate(names)}, whole == points
