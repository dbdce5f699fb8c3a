"""Runs that the loop, loop-gain and model benches make alike at one corner, made once and read by the rest.

A run is keyed by its name and arguments, the corner's header, the netlist that the corner's decks
include (comment lines dropped, since signoff names the bench there) and the source of every bench and
model module, so a result is only read back where the same run would give it again. The first bench to
ask makes the run in its own folder while the others wait on a lock, then they read its result.
"""

import fcntl
import hashlib
import json
import re
from pathlib import Path

from bench import ngspice

SOURCES = [ngspice.ROOT / "bench", ngspice.ROOT / "bench" / "behavioural", ngspice.ROOT / "model"]
FOLDER = ngspice.ROOT / "build" / "shared"


def _plain(text):
    """Lines without comments, whole-line or inline ('$' after a blank), as signoff writes the cells."""
    lines = (re.sub(r"\s\$.*$", "", line).rstrip() for line in text.splitlines())
    return "\n".join(line for line in lines if line.strip() and not line.lstrip().startswith("*"))


def _statements(text):
    """A netlist's lines without comments, continuation lines joined to the line they continue."""
    joined = []
    for line in _plain(text).splitlines():
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def used(text, deck):
    """The deck's own statements and the definition of every subcircuit that it instantiates, directly
    or through others, by name; the order of the definitions in text and the deck's includes drop out."""
    definitions, current = {}, None
    for statement in _statements(text):
        words = statement.split()
        if words[0].lower() == ".subckt":
            current = definitions.setdefault(words[1].lower(), [])
        if current is not None:
            current.append(".ends" if words[0].lower() == ".ends" else statement)
        if words[0].lower() == ".ends":
            current = None
    own = [statement for statement in _statements(deck) if not statement.lower().startswith(".include")]
    wanted, found = [own], set()
    while wanted:
        for statement in wanted.pop():
            words = [word for word in statement.split() if "=" not in word and word.lower() != "params:"]
            if words[0][0] in "xX" and len(words) > 1 and words[-1].lower() in definitions \
                    and words[-1].lower() not in found:
                found.add(words[-1].lower())
                wanted.append(definitions[words[-1].lower()])
    return "\n".join(own + [line for name in sorted(found) for line in definitions[name]])


def key(corner, name, arguments=(), deck=None):
    """The digest that stands for one run: its name, its arguments, the corner's header, the netlist
    (or, given the run's deck, what of the netlist the deck uses) and the benches' code."""
    digest = hashlib.sha256()
    digest.update(json.dumps([name, arguments, corner.name, corner.vdd], default=float).encode())
    digest.update(_plain(Path(corner.header).read_text()).encode())
    digest.update((used(corner.text(), deck) if deck is not None else _plain(corner.text())).encode())
    for folder in SOURCES:
        for path in sorted(folder.glob("*.py")) + sorted(folder.glob("*.spice")):
            digest.update(path.name.encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()[:24]


def once(corner, name, make, arguments=(), deck=None):
    """make()'s result, made here or read from the bench that made it first; it must be plain JSON data.

    A run of one deck passes its text, so that a configuration whose netlist holds the same subcircuits
    in another order or beside others reads it too.
    """
    FOLDER.mkdir(parents=True, exist_ok=True)
    stem = FOLDER / f"{corner.name}_{name}_{key(corner, name, arguments, deck)}"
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
