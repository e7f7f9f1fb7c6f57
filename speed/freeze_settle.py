"""Freezes the state and the fitted ring of the settling slice from the loop bench's preparation.

    MAJOR_CORNER=tt MAJOR_WIRE=1 python3 speed/freeze_settle.py build/speed-freeze

This was run once, at commit d73595c. speed/settle_state.sp is the settle_state.sp it wrote, with
a comment added, and the .param values of speed/settle_slice.sp are those of its frozen.json. It
is kept to show how they were taken and must not be rerun to follow design changes, because the
slice measures the host and not the design.
"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from major import spice  # noqa: E402

LOCK_POINT = (4, 0.3755)


def main(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    loop.prepare(folder, spice.cells(folder))
    c = spice.corner()
    steps = loop.step_list()
    band, vctrl = LOCK_POINT

    # ring fit and divider delay as the loop bench takes them
    vctrl, state, kvco, frequency = loop.refine(folder, c, band, vctrl, steps)
    _, waves, _, _ = loop.open_loop(folder, c, band, vctrl, "placement", steps)
    values, shape = loop.ring_fit(waves, vctrl, frequency, kvco)
    values["divider_delay"] = loop.divider_delay(folder)

    # first reference edge of the settling run
    settle_steps = [step for step in loop.settle_step_list() if step <= steps[0]] or steps[-1:]
    common = dict(deck="settle.sp", circuit="settle_circuit.spice",
                  left_out=loop.SETTLE_LEFT_OUT, **values, **loop.band_bits(band))
    placement, step = loop.simulate(folder, "settle_placement", state, c, settle_steps,
                                    ref_delay=loop.LATE_EDGE, stop=loop.OPEN_LOOP_TIME,
                                    fll_time=loop.LATE_EDGE + 0.5 / loop.FREF, **common)
    delay = loop.reference_delay(c, placement)

    frozen = dict(corner=c["name"], wire=c["wire"], band=band, ref_delay=delay,
                  settle_step=step, **values)
    (folder / "frozen.json").write_text(json.dumps(frozen, indent=1))
    (folder / "settle_state.sp").write_text(loop.initial_lines(state, loop.SETTLE_LEFT_OUT))
    print(json.dumps(frozen, indent=1))
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/speed-freeze"))
