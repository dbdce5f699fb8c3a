"""Range, band overlap and settling from the vco deck's run.log in $SIGNOFF_DIR."""

import os
import re
import sys
from pathlib import Path

from bench import measure

BANDS = 8
PLAUSIBLE = (3e9, 7e9)


def figures(text):
    # gmin stepping that fails before source stepping finds the operating point is only a warning
    if re.search(r"^\s*Error\b|^(?!.*stepping failed).*\bfailed\b", text, re.M):
        raise ValueError("the vco deck reports an error or a failed measure")
    names = [f"{kind}_b{code}_{end}" for kind in ("f", "drift") for code in range(BANDS) for end in ("lo", "hi")]
    values = measure.read_values(text, names)
    for name, value in values.items():
        if name.startswith("f_") and not PLAUSIBLE[0] < value < PLAUSIBLE[1]:
            raise ValueError(f"{name} = {value:g} is not an oscillator frequency")

    # lo is vctrl 0.3 v (top of the band), hi is vctrl 0.9 v
    bands = {code: (values[f"f_b{code}_lo"], values[f"f_b{code}_hi"]) for code in range(BANDS)}
    ends = [frequency for pair in bands.values() for frequency in pair]
    drift = max(abs(values[name]) for name in names if name.startswith("drift_"))
    return dict(f_low_ghz=min(ends) / 1e9, f_high_ghz=max(ends) / 1e9,
                overlap_pct=measure.overlap_pct(bands), drift_mhz=drift / 1e6)


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    found = figures(log.read_text())
    print(f"f_low_ghz = {found['f_low_ghz']:.4f}")
    print(f"f_high_ghz = {found['f_high_ghz']:.4f}")
    print(f"overlap_pct = {found['overlap_pct']:.2f}")
    print(f"drift_mhz = {found['drift_mhz']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
