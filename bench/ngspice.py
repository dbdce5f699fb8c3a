"""Run ngspice on the kit's models, inside or outside signoff."""

import os
import re
import resource
import subprocess
import tempfile
import time
from pathlib import Path

from model.corners import CORNERS
from model.netlist import expanded, subcircuit

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\b", re.M)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                   r"Unable to open input file|no such command|Too (few|many) parameters", re.M)


class SimulationError(RuntimeError):
    pass


def corner_header(name, temp=None, vdd=None, **settings):
    """Model cards, temperature and vdd for a corner, as signoff writes them.

    settings replace the corner's own process, res, cap or hbt, for the crossings of the corners.
    """
    corner = dict(CORNERS[name])
    unknown = set(settings) - {"process", "res", "cap", "hbt"}
    if unknown:
        raise ValueError(f"unknown corner settings {sorted(unknown)}")
    corner.update(settings)
    if temp is not None:
        corner["temp"] = temp
    if vdd is not None:
        corner["vdd"] = vdd
    models = KIT / "models"
    dio = corner["process"] if corner["process"] in ("ss", "ff") else "tt"
    lines = [f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
             f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
             f".lib {models}/cornerRES.lib res_{corner['res']}",
             f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
             f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
             f".lib {models}/cornerDIO.lib dio_{dio}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def header_file(folder, corner="tt", temp=None, vdd=None):
    """$SIGNOFF_HEADER when signoff runs us, else a header written for the named corner."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given).resolve()
    path = Path(folder).resolve() / "header.spice"
    path.write_text(corner_header(corner, temp, vdd))
    return path


def cells_file():
    """$SIGNOFF_NETLIST when signoff runs us, else $MOBIQ_CELLS, else the project's leaf cells as schematics.

    The Makefile sets MOBIQ_CELLS to analog/cells_drawn.spice, lcvco as its drawn block's extraction,
    for the runs that stand for the signed-off netlist.
    """
    given = os.environ.get("SIGNOFF_NETLIST") or os.environ.get("MOBIQ_CELLS")
    return Path(given) if given else ROOT / "analog" / "cells.spice"


def netlist_label(cells):
    """Which lcvco a netlist holds: its drawn block's extraction (flat) or its schematic."""
    text = expanded(cells)
    children = [model for _, model in subcircuit_instances(text, "lcvco")]
    return "schematic" if any(f".subckt {model}" in text.lower() for model in children) else "extracted layout"


def subcircuit_instances(text, name):
    """Each instance line's name and subcircuit (or device model) in one subcircuit of a netlist."""
    _, body = subcircuit(text, name)
    found = []
    for line in body:
        plain = [token for token in line.split() if "=" not in token]
        if plain[0].startswith("x") and len(plain) > 1:
            found.append((plain[0], plain[-1]))
    return found


def net_path(text, cell, path):
    """The name of a net inside an instance of cell, as a deck reaches it from that instance.

    path is the schematic's, such as xcore.top inside lcvco. A drawn block's extraction is flat and
    names that net xcore_top, so the path is flattened where the netlist's cell holds no subcircuit
    instance on the way. Raises unless the net is there.
    """
    head, _, rest = path.partition(".")
    if not rest:
        ports, body = subcircuit(text, cell)
        present = set(ports) | {token for line in body for token in line.split()[1:] if "=" not in token}
        if head not in present:
            raise ValueError(f"subcircuit {cell} has no net {head}")
        return head
    children = dict(subcircuit_instances(text, cell))
    if head in children:
        return head + "." + net_path(text, children[head], rest)
    return net_path(text, cell, path.replace(".", "_"))


def defined(text, name):
    return re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s", text, re.M | re.I) is not None


def missing_leaves(cells):
    """The project's schematic leaf files whose cell the netlist under test does not define.

    A configuration that lists fewer cells (lcvco's own lists lcvco alone) gives a netlist without
    the others, which its decks take from their schematics.
    """
    text = expanded(cells)
    leaves = [line.split()[1] for line in (ROOT / "analog" / "cells.spice").read_text().splitlines()
              if line.lower().startswith(".include")]
    return [ROOT / "analog" / leaf for leaf in leaves if not defined(text, Path(leaf).stem)]


class Corner:
    """Where a bench runs and what it includes: the corner's header, the netlist under test, the top level."""

    def __init__(self, name, vdd, folder):
        self.name, self.vdd, self.folder = name, float(vdd), Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = header_file(self.folder, name)
        self.cells = cells_file()
        self.leaves = missing_leaves(self.cells)
        self.top = ROOT / "analog" / "pll.spice"
        self._text = None

    def includes(self):
        # the leaf cells under test, the schematic leaves that they leave out, then the levels above
        # them, which define no leaf cell again
        return "".join(f".include {Path(path).resolve()}\n" for path in [self.header, self.cells, *self.leaves, self.top])

    def text(self):
        """The deck's cells and levels, includes read in place."""
        if self._text is None:
            self._text = "\n".join(expanded(path) for path in [self.cells, *self.leaves, self.top])
        return self._text

    def net(self, instance, cell, path):
        """A deck's name for the net at the schematic's path inside instance, an instance of cell."""
        return f"{instance}.{net_path(self.text(), cell, path)}"


def lcvco_source(corner):
    """Which lcvco a deck of this corner simulates and where it comes from; raises unless it is defined once."""
    count = len(re.findall(r"^\s*\.subckt\s+lcvco\s", corner.text(), re.M | re.I))
    if count != 1:
        raise ValueError(f"the deck defines lcvco {count} times, not once")
    return f"lcvco: {netlist_label(corner.cells)}, its one definition from {corner.cells}"


def corner_from_environment(bench, corner=None):
    """The corner that signoff runs, or the named one in build/BENCH/CORNER outside signoff."""
    name = corner or os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / bench / name)
    vdd = float(os.environ.get("SIGNOFF_VDD") or CORNERS[name]["vdd"])
    return Corner(name, vdd, folder)


def _init_folder():
    folder = Path(tempfile.gettempdir()) / f"mobiq-spiceinit-{os.getuid()}"
    folder.mkdir(exist_ok=True)
    osdi = sorted((KIT / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    # written aside and renamed, so that a run starting at the same moment never reads half a file
    with tempfile.NamedTemporaryFile("w", dir=folder, prefix=".spiceinit.", delete=False) as staged:
        staged.write("\n".join(lines) + "\n")
    Path(staged.name).replace(folder / ".spiceinit")
    return folder


def run(deck, folder, name="run"):
    """Run a deck text in folder; return its output, raising on any simulator error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # not .spice, so that a deck never shadows a cell file that pll.spice includes by a relative path
    path = folder / f"{name}.cir"
    path.write_text(deck)
    environment = dict(os.environ)
    if "SIGNOFF_HEADER" not in os.environ:
        environment["SPICE_USERINIT_DIR"] = str(_init_folder())
    environment.setdefault("PDK", "ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or ERROR.search(text):
        bad = [line for line in text.splitlines() if ERROR.search(line)][:3]
        raise SimulationError(f"ngspice failed on {path}: {bad or done.returncode}")
    return text


def values(text):
    """Every 'name = number' line of an ngspice log, the last one of each name winning."""
    found = {}
    for name, number in VALUE.findall(text):
        found[name.lower()] = float(number)
    return found


def print_usage(started):
    """The bench's wall time since started (time.monotonic()) and the CPU time of it and its simulators."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"wall_s = {time.monotonic() - started:.0f}")
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.0f}")
