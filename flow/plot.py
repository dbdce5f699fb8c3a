"""Picture of the routed mobiq_ctrl from the flow's GDS.

doc/flow_routed.png was drawn by this script from 6_final.gds of the flow bench's run in the
clean-clone CI run of commit abb9172 (run S), whose flow and RTL sources are those of commit 06e46da.
"""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=600)
    args = parser.parse_args()
    if not args.gds.exists():
        raise SystemExit(f"no layout at {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(args.png), args.size, args.size)


if __name__ == "__main__":
    main()
