"""Run a bias-family dev deck at the named corners and print its log lines."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import ngspice

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "dev" / "bias"


def main():
    deck = sys.argv[1]
    corners = sys.argv[2:] or ["tt"]
    text = (ROOT / "bench" / deck).read_text()
    for corner in corners:
        ngspice.header_file(FOLDER, corner)
        log = ngspice.run(text, FOLDER, Path(deck).stem + "_" + corner)
        print(f"--- {corner}")
        for line in log.splitlines():
            if " = " in line and not line.startswith(("Note", "Warning")):
                print(line.strip())


if __name__ == "__main__":
    main()
