"""Phase noise by source at the worst point of a jitter bench run, from the spectra it wrote.

    python3 -m major.plots build/signoff/major/spec/jitter doc/plots/phase_noise_by_source.png [COMMIT]

COMMIT names the commit of the run in the title, which is HEAD unless given.
"""

import csv
import re
import textwrap
import sys
from pathlib import Path

import numpy as np

from major.cpu import commit

LABELS = {
    "ring": "ring devices",
    "control": "control path with bias",
    "filter": "filter resistor",
    "pump": "sscp",
    "sampler": "sspd kT/C",
}

FIGURE = re.compile(r"^jitter_ps\s*=\s*(\S+)\s*$", re.M)


class PlotError(ValueError):
    pass


def read_spectrum(path):
    """Offsets and the unshaped and shaped S_phi of one source's CSV."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise PlotError(f"{path} cannot be read") from error
    if not rows or rows[0] != ["offset_hz", "unshaped_rad2_per_hz", "shaped_rad2_per_hz"]:
        raise PlotError(f"{path} lacks its header")
    try:
        data = np.array([[float(x) for x in row] for row in rows[1:]])
    except ValueError as error:
        raise PlotError(f"{path} holds an unreadable line") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 3:
        raise PlotError(f"{path} holds fewer than two rows of three values")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0) or np.any(data < 0):
        raise PlotError(f"{path} holds a garbled spectrum")
    return data[:, 0], data[:, 1], data[:, 2]


def jitter_of(point):
    """jitter_ps of a bench point, the last such line of the logs in its folder."""
    values = []
    for log in sorted(Path(point).glob("*.log")):
        values += FIGURE.findall(log.read_text(errors="replace"))
    if not values:
        raise PlotError(f"{point} holds no jitter_ps line")
    return float(values[-1])


def worst_point(folder):
    """The point folder of the highest jitter_ps among those that wrote spectra."""
    points = sorted({path.parent for path in Path(folder).glob("*/spectrum_*.csv")})
    if not points:
        raise PlotError(f"{folder} holds no point with spectra")
    figures = [(jitter_of(point), point.name, point) for point in points]
    return max(figures)[2], figures


def draw(point, output, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4.4), dpi=90)
    total = None
    for k, (name, label) in enumerate(LABELS.items()):
        path = Path(point) / f"spectrum_{name}.csv"
        if not path.exists():
            raise PlotError(f"{point} lacks the spectrum of {label}")
        offsets, unshaped, shaped = read_spectrum(path)
        colour = f"C{k}"
        with np.errstate(divide="ignore"):
            axes.semilogx(offsets, 10 * np.log10(unshaped / 2), "--", color=colour, linewidth=0.8)
            axes.semilogx(offsets, 10 * np.log10(shaped / 2), color=colour, label=label)
        total = shaped if total is None else total + shaped
    axes.semilogx(offsets, 10 * np.log10(total / 2), color="black", linewidth=1.6,
                  label="total in lock")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("\n".join(textwrap.wrap(title, 90)), fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.text(0.99, 0.01, "solid: in lock; dashed: free-running ring sources and input-referred "
                "loop sources", ha="right", fontsize=6)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    pyplot.close(figure)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m major.plots JITTER_RUN_FOLDER OUTPUT.png [COMMIT]",
              file=sys.stderr)
        return 2
    revision = argv[2] if len(argv) == 3 else commit()
    try:
        point, figures = worst_point(argv[0])
        title = (f"Phase noise by source at {point.name}, worst of {len(figures)} points "
                 f"({jitter_of(point):.3g} ps); jitter bench run in {argv[0]}, commit {revision}; "
                 "estimate")
        draw(point, argv[1], title)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for value, name, _ in sorted(figures):
        print(f"plots: {name} jitter_ps {value:g}")
    print(f"plots: {point.name} drawn to {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
