"""Render the decimator's routed layout from the stock flow's GDS to doc/decimator_layout.png."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from picture import save_picture  # noqa: E402

GDS = "build/flow/results/sky130hd/decimator/base/6_final.gds"
PNG = "doc/decimator_layout.png"

# Only the routing shows: n-well and the cells' own layers cover every row and hide the wires.
ROUTING = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (68, 44), (69, 44), (70, 44), (71, 44),
           (235, 4)}


def main(width=480):
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing; run bash flow/run.sh first")
    save_picture(GDS, PNG, width, text=False, layers=ROUTING)
    print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    main()
