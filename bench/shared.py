"""Runs that the loop, loop-gain and model benches make alike at one corner, made once and read by the rest.

A run is keyed by its name and arguments, the corner's header, the netlist that the corner's decks
include (comment lines dropped, since signoff names the bench there) and the source of every bench and
model module, so a result is only read back where the same run would give it again. The first bench to
ask makes the run in its own folder while the others wait on a lock, then they read its result.
"""

import fcntl
import hashlib
import json
from pathlib import Path

from bench import ngspice

SOURCES = [ngspice.ROOT / "bench", ngspice.ROOT / "bench" / "behavioural", ngspice.ROOT / "model"]
FOLDER = ngspice.ROOT / "build" / "shared"


def _plain(text):
    return "\n".join(line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*"))


def key(corner, name, arguments=()):
    """The digest that stands for one run: its name, its arguments, the corner's decks and the benches' code."""
    digest = hashlib.sha256()
    digest.update(json.dumps([name, arguments, corner.name, corner.vdd], default=float).encode())
    digest.update(_plain(Path(corner.header).read_text()).encode())
    digest.update(_plain(corner.text()).encode())
    for folder in SOURCES:
        for path in sorted(folder.glob("*.py")) + sorted(folder.glob("*.spice")):
            digest.update(path.name.encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()[:24]


def once(corner, name, make, arguments=()):
    """make()'s result, made here or read from the bench that made it first; it must be plain JSON data."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    stem = FOLDER / f"{corner.name}_{name}_{key(corner, name, arguments)}"
    result_path = stem.with_suffix(".json")
    with open(stem.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result_path.exists():
            stored = json.loads(result_path.read_text())
            print(f"shared run {name}: read from the run made in {stored['folder']}")
            return stored["result"]
        result = make()
        text = json.dumps(dict(folder=str(corner.folder), result=result), default=float)
        staged = stem.with_suffix(".staged")
        staged.write_text(text)
        staged.replace(result_path)
        print(f"shared run {name}: made in {corner.folder}")
        return json.loads(text)["result"]
