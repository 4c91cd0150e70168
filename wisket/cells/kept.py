"""Finished tables of a characterisation, kept on disk under the key that made them.

A table is kept once it is finished, in build/characterize/CORNER/CELL/, so a
run that voids loses only the table that voided. A run started again takes a
kept table only where its key matches: the netlist's content, the corner,
the index points it started from, whether it was refined, and the code.
A table being refined is also kept after each round in a round file beside
it, so that a run that ends part way goes on from its last round.
"""

import hashlib
import json
import os
import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1]


class KeptError(ValueError):
    """A kept file that cannot be read as a table."""


def digest(data):
    return hashlib.sha256(data).hexdigest()


def code_version():
    """One digest of every source file and deck template of the package."""
    files = sorted(list(PACKAGE.rglob("*.py")) + list(PACKAGE.rglob("decks/*.sp")))
    if not files:
        raise KeptError(f"no source files under {PACKAGE}")
    hasher = hashlib.sha256()
    for path in files:
        hasher.update(path.relative_to(PACKAGE).as_posix().encode() + b"\0" + path.read_bytes() + b"\0")
    return hasher.hexdigest()


def file_name(name):
    """A table's file name from its name, e.g. 'setup rise of D' to setup_rise_of_D.json."""
    stem = re.sub(r"[^A-Za-z0-9]+", "_", name).strip("_")
    if not stem:
        raise KeptError(f"table name {name!r} gives no file name")
    return f"{stem}.json"


def round_name(name):
    """The file of a table kept part way, e.g. 'setup rise of D' to setup_rise_of_D.round.json."""
    return file_name(name)[:-len(".json")] + ".round.json"


def write_whole(path, record):
    """Write a record so that the file appears whole or not at all."""
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(record) + "\n")
    os.replace(partial, path)


def read_record(path, fields):
    """A kept record with a state and the named fields; raises KeptError or ValueError where garbled."""
    kept = json.loads(path.read_text())
    if not isinstance(kept, dict) or not isinstance(kept.get("state"), dict):
        raise KeptError("no state")
    for field in fields:
        if field not in kept:
            raise KeptError(f"no {field}")
    return kept


class Store:
    """The kept tables of one cell at one corner."""

    def __init__(self, folder, cell, corner, netlist):
        self.folder = Path(folder)
        self.cell, self.corner = cell, corner
        netlist = Path(netlist)
        if not netlist.is_file():
            raise KeptError(f"netlist {netlist} is missing")
        self.netlist = digest(netlist.read_bytes())
        self.code = code_version()
        self.taken, self.made = [], []

    def key(self, name, start):
        """What a table depends on; start holds its first index points and whether it is refined."""
        return {"cell": self.cell, "corner": self.corner, "table": name, "netlist": self.netlist,
                "code": self.code, "start": start}

    def take(self, name, start):
        """The state of a kept table under this key, or None where it must run.

        A file that is missing, garbled or kept under another key runs again,
        and a garbled one says so.
        """
        path = self.folder / file_name(name)
        if not path.is_file():
            return None
        try:
            kept = read_record(path, ("key", "runs", "seconds"))
        except (ValueError, KeptError) as error:
            print(f"  kept {path} is garbled ({error}); {name} runs again", flush=True)
            return None
        if kept["key"] != json.loads(json.dumps(self.key(name, start))):
            return None
        self.taken.append({"table": name, "runs": kept["runs"], "seconds": kept["seconds"]})
        return kept["state"]

    def keep(self, name, start, state, runs, seconds):
        """Write a finished table, whole or not at all, in place of its last round."""
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / file_name(name)
        record = {"key": self.key(name, start), "runs": runs, "seconds": round(seconds, 1), "state": state}
        write_whole(path, record)
        (self.folder / round_name(name)).unlink(missing_ok=True)
        self.made.append({"table": name, "runs": runs, "seconds": round(seconds, 1)})

    def keep_round(self, name, start, state):
        """Write a table part way through refinement, whole or not at all, over its round before."""
        self.folder.mkdir(parents=True, exist_ok=True)
        write_whole(self.folder / round_name(name), {"key": self.key(name, start), "state": state})

    def take_round(self, name, start):
        """The state of a table kept part way under this key, or None where it starts afresh.

        A round file that is garbled or kept under another key is passed over
        and says so.
        """
        path = self.folder / round_name(name)
        if not path.is_file():
            return None
        try:
            kept = read_record(path, ("key",))
        except (ValueError, KeptError) as error:
            print(f"  kept round {path} is garbled ({error}); {name} starts afresh", flush=True)
            return None
        if kept["key"] != json.loads(json.dumps(self.key(name, start))):
            print(f"  kept round {path} was made under another key; {name} starts afresh", flush=True)
            return None
        return kept["state"]
