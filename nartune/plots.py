"""Band map plot for the datasheet, from the range bench's run logs.

    python3 -m nartune.plots RUN_LOG [RUN_LOG ...] --output doc/band_map.png

Each log gives one panel: frequency against band code at VTUNE 0.3, 0.6 and 0.9 V.
"""

import argparse
import sys
from pathlib import Path

from nartune import bands


def band_map(logs, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(logs), figsize=(3.2 * len(logs), 3.0), sharey=True, squeeze=False)
    for axis, (title, log) in zip(axes[0], logs):
        frequency = bands.read_frequencies(Path(log).read_text())
        codes = list(bands.CODES)
        for tune, style in ((30, "v-"), (60, "o-"), (90, "^-")):
            axis.plot(codes, [frequency[(code, tune)] / 1e3 for code in codes], style, markersize=3,
                      label=f"VTUNE {tune / 100:.1f} V")
        axis.axhline(2.4, color="grey", linewidth=0.8)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("band code")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    axes[0][0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nartune.plots", description=__doc__.splitlines()[0])
    parser.add_argument("logs", nargs="+", help="run.log of the range bench; the folder name gives the title")
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args(argv)
    logs = []
    for log in arguments.logs:
        path = Path(log)
        if not path.is_file():
            print(f"error: no run log at {path}", file=sys.stderr)
            return 2
        logs.append((path.parent.name, path))
    try:
        band_map(logs, arguments.output)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
