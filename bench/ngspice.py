"""Run ngspice on the kit's models, inside or outside signoff."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ"),
    "ss": dict(process="ss", vdd=1.14, temp=105, res="wcs", cap="wcs", hbt="wcs"),
    "ff": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}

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
    """$SIGNOFF_NETLIST when signoff runs us, else the project's top level."""
    given = os.environ.get("SIGNOFF_NETLIST")
    return Path(given) if given else ROOT / "analog" / "pll.spice"


class Corner:
    """Where a bench runs and what it includes: the corner's header, the netlist under test, the top level."""

    def __init__(self, name, vdd, folder):
        self.name, self.vdd, self.folder = name, float(vdd), Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = header_file(self.folder, name)
        self.cells = cells_file()
        self.top = ROOT / "analog" / "pll.spice"

    def includes(self):
        # the netlist under test comes first, since ngspice keeps a subcircuit's first definition
        return f".include {self.header}\n.include {self.cells}\n.include {self.top}\n"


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
