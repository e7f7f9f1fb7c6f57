"""Writes speed/pfd_slice.sp, the host-speed slice of the pfd bench's dead-zone deck.

    python3 speed/freeze_pfd.py speed/pfd_slice.sp

This was run once, at commit d73595c. The deck is kept as written and must not be written again
to follow design changes, because it measures the host and not the design.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pfd  # noqa: E402

# offsets clear of the dead zone at tt (281 to 302 ps), each way in turn
OFFSETS = np.concatenate([np.arange(100e-12, 251e-12, 50e-12),
                          np.arange(350e-12, 851e-12, 31.25e-12)])
VDD = 0.7
STEP = 3e-12


def deck():
    alternating = np.ravel(np.column_stack([OFFSETS, -OFFSETS]))
    period, _, ref_edges, fbk_edges = pfd.schedule(alternating)
    stop = max(ref_edges + fbk_edges) + period / 2 + 0.1e-9
    return ("host-speed pfd slice: the pfd bench's dead-zone deck at tt over "
            f"{len(alternating)} offsets\n"
            "* frozen deck written by speed/freeze_pfd.py from benches/pfd.py at commit d73595c; "
            "it must not\n* follow design changes. Run by major/speed.py in a folder whose "
            "models.spice and .spiceinit load the kit.\n\n"
            ".include models.spice\n.include pfd.sp\n\n.temp 25\n"
            f".param vdd={VDD:g} rfac=1 cfac=1 wire=1\n\n"
            f"vdd vdd 0 {VDD:g}\nvss vss 0 0\nvdz dz_en 0 {VDD:g}\n"
            + pfd.driver("ref", pfd.clock(ref_edges, VDD, period / 2), "ref")
            + pfd.driver("fbk", pfd.clock(fbk_edges, VDD, period / 2), "fbk")
            + pfd.driver("clr", pfd.toggles([], VDD), "wide_clr")
            + "Xpfd ref fbk dz_en wide_clr up dn wide vdd vss pfd\n"
            + pfd.load("up") + pfd.load("dn") + pfd.load("wide")
            + f"\n.options method=trap\n.tran 1p {stop:.6g} 0 {STEP:g} uic\n\n"
            ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            "wrdata pfd_slice.txt v(ref) v(fbk) v(up) v(dn)\necho MAJOR END\n.endc\n.end\n")


if __name__ == "__main__":
    Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "speed" / "pfd_slice.sp").write_text(deck())
