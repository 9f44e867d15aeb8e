"""Datasheet plots from the recorded corner runs (runs/write.csv and runs/trim.csv)."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .corners import ROOT  # noqa: E402

FIGURES = ROOT / "doc" / "figures"


def rows(name):
    path = ROOT / "runs" / name
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run make {'sweep' if name == 'write.csv' else 'trim'} first")
    with open(path) as stream:
        lines = [line for line in stream if not line.startswith("#")]
    return list(csv.DictReader(lines))


def source(name):
    """Extracted core or schematic, as the record's first line names its netlist."""
    first = (ROOT / "runs" / name).read_text().splitlines()[0]
    if "extracted core" in first:
        return "extracted core"
    if "schematic" in first:
        return "schematic"
    raise ValueError(f"runs/{name} does not name its netlist on its first line")


def rpv_plot():
    table = rows("write.csv")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in dict.fromkeys(row["corner"] for row in table):
        for direction, style in (("plus", "-o"), ("minus", "--s")):
            points = [(float(row["video_v"]), float(row["rpv_pct"])) for row in table
                      if row["corner"] == corner and row["direction"] == direction]
            axes.plot(*zip(*points), style, markersize=3, label=f"{corner} {direction}")
    axes.axhspan(99, 101, color="0.92", zorder=0)
    axes.set_xlabel("video (V)")
    axes.set_ylabel("RPV (%)")
    axes.set_title(f"RPV after trim, {source('write.csv')} (make sweep)")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(FIGURES / "rpv.png")


def trim_plot():
    table = rows("trim.csv")
    names = [row["corner"] for row in table]
    positions = range(len(names))
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.bar([p - 0.2 for p in positions], [float(row["pedestal_untrimmed_mv"]) for row in table], 0.4, label="code 8, untrimmed")
    axes.bar([p + 0.2 for p in positions], [float(row["pedestal_trimmed_mv"]) for row in table], 0.4, label="trimmed")
    for position, row in zip(positions, table):
        axes.annotate(f"code {row['code']}", (position + 0.2, float(row["pedestal_trimmed_mv"])), fontsize=7, ha="center",
                      va="bottom")
    axes.axhspan(-2, 2, color="0.92", zorder=0)
    axes.set_xticks(list(positions), names)
    axes.set_ylabel("pedestal at 1.65 V (mV)")
    axes.set_title(f"Pedestal before and after trim, {source('trim.csv')} (make trim)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(FIGURES / "trim.png")


def main():
    FIGURES.mkdir(parents=True, exist_ok=True)
    rpv_plot()
    trim_plot()


if __name__ == "__main__":
    try:
        main()
    except (FileNotFoundError, KeyError, ValueError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
