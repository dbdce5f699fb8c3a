"""Range and band overlap from the vco deck's run.log in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

from bench import measure

BANDS = 8


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    names = [f"f_b{code}_{end}" for code in range(BANDS) for end in ("lo", "hi")]
    values = measure.read_values(log.read_text(), names)

    # lo is vctrl 0.3 v (top of the band), hi is vctrl 0.9 v
    bands = {code: (values[f"f_b{code}_lo"], values[f"f_b{code}_hi"]) for code in range(BANDS)}
    ends = [frequency for pair in bands.values() for frequency in pair]
    print(f"f_low_ghz = {min(ends) / 1e9:.4f}")
    print(f"f_high_ghz = {max(ends) / 1e9:.4f}")
    print(f"overlap_pct = {measure.overlap_pct(bands):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
