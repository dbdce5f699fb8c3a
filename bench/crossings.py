"""Each block's shortest bench once at the crossings of the specification's ranges, outside CI.

The benches run as signoff runs them, from the configuration's own entries, with a header written for the
crossing in place of a corner's. Their figures are written to build/crossings/results.txt as they
printed them; nothing here judges them.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench import ngspice

ROOT = ngspice.ROOT
CONFIG = ROOT / "signoff" / "mobiq.toml"

CROSSINGS = {
    "slow_cold": dict(base="ss", temp=-40, vdd=1.14, process="ss", res="wcs", cap="wcs", hbt="wcs"),
    "fast_hot_low": dict(base="ff", temp=105, vdd=1.14, process="ff", res="bcs", cap="bcs", hbt="bcs"),
    "ss_best_passives": dict(base="ss", temp=105, vdd=1.14, process="ss", res="bcs", cap="bcs", hbt="bcs"),
    "ff_worst_passives": dict(base="ff", temp=-40, vdd=1.26, process="ff", res="wcs", cap="wcs", hbt="wcs"),
}

INCLUDE = re.compile(r"^(\.include\s+)(\S+)", re.M | re.I)


def benches(names):
    found = {entry["name"]: entry for entry in tomllib.loads(CONFIG.read_text()).get("bench", [])}
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"no bench named {', '.join(missing)} in {CONFIG}")
    return [found[name] for name in names]


def environment(crossing, folder, header):
    settings = CROSSINGS[crossing]
    env = dict(os.environ)
    env.update(SIGNOFF_CORNER=settings["base"], SIGNOFF_PROCESS=settings["process"], SIGNOFF_VDD=str(settings["vdd"]),
               SIGNOFF_TEMP=str(settings["temp"]), SIGNOFF_RES=settings["res"], SIGNOFF_CAP=settings["cap"],
               SIGNOFF_HBT=settings["hbt"], SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_SEED="1")
    env.pop("SIGNOFF_NETLIST", None)
    # with a header given, the benches leave the kit's OSDI models to the caller, as under signoff
    env["SPICE_USERINIT_DIR"] = str(ngspice._init_folder())
    return env


def deck_text(bench, header):
    deck = ROOT / bench["deck"]
    lines = deck.read_text().splitlines(keepends=True)
    body = INCLUDE.sub(lambda match: match.group(1) + str((deck.parent / match.group(2)).resolve()), "".join(lines[1:]))
    # the deck names the levels above the leaf cells, which signoff would supply
    return lines[0] + f".include {header}\n.include {ROOT / 'analog' / 'cells.spice'}\n" + body


def run_one(crossing, bench):
    settings = CROSSINGS[crossing]
    folder = ROOT / "build" / "crossings" / crossing / bench["name"]
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(ngspice.corner_header(settings["base"], settings["temp"], settings["vdd"], process=settings["process"],
                                            res=settings["res"], cap=settings["cap"], hbt=settings["hbt"]))
    env = environment(crossing, folder, header)

    if "deck" in bench:
        try:
            text = ngspice.run(deck_text(bench, header), folder, "run")
        except ngspice.SimulationError as error:
            return crossing, bench["name"], None, str(error)
        (folder / "run.log").write_text(text)
        output = text
        if "post" in bench:
            done = subprocess.run(bench["post"], shell=True, cwd=ROOT, env=env, capture_output=True, text=True)
            output += done.stdout
            if done.returncode:
                return crossing, bench["name"], None, done.stdout + done.stderr
    else:
        done = subprocess.run(bench["command"], shell=True, cwd=ROOT, env=env, capture_output=True, text=True)
        (folder / "bench.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            return crossing, bench["name"], None, done.stdout[-2000:] + done.stderr[-2000:]
        output = done.stdout
    return crossing, bench["name"], ngspice.values(output), ""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    crossings = args.crossing or list(CROSSINGS)
    jobs = [(crossing, bench) for crossing in crossings for bench in benches(args.benches)]

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run_one(*job), jobs))

    out = ROOT / "build" / "crossings" / "results.txt"
    failed = 0
    with out.open("w") as handle:
        for crossing, name, figures, error in results:
            if figures is None:
                failed += 1
                handle.write(f"{crossing} {name} FAILED\n{error}\n")
                continue
            for key, value in figures.items():
                handle.write(f"{crossing} {name} {key} = {value:.6g}\n")
    print(out.read_text())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
