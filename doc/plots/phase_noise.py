"""Phase noise by source"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SHOWN = 6


def read(path):
    with open(path) as stream:
        rows = list(csv.reader(stream))
    if len(rows) < 3 or rows[0][0] != "frequency_hz":
        raise ValueError(f"{path} is not a phase-noise table written by the model bench")
    names = rows[0][1:]
    data = np.array([[float(value) for value in row] for row in rows[1:]])
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot L(f) by source from the model bench's phase_noise.csv.")
    parser.add_argument("table", help="phase_noise.csv in the model bench's jitter folder")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        frequency, columns = read(args.table)
    except (OSError, ValueError) as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        return 1
    print(f"read {len(columns)} columns over {frequency.size} frequencies from {args.table}", flush=True)

    # rank the sources by their integrated noise
    sources = {name: values for name, values in columns.items() if name != "free ring"}
    power = {name: np.trapezoid(10 ** (values / 10), frequency) for name, values in sources.items()}
    ranked = sorted(power, key=power.get, reverse=True)
    total = 10 * np.log10(sum(10 ** (values / 10) for values in sources.values()))

    # draw the largest sources, the rest together, and the free ring
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    axes.semilogx(frequency, columns["free ring"], color="0.6", ls="--", lw=1, label="free ring (own sources)")
    axes.semilogx(frequency, total, color="k", lw=1.6, label="locked output, simulated sources")
    for name in ranked[:SHOWN]:
        axes.semilogx(frequency, sources[name], lw=0.9, label=name)
    rest = ranked[SHOWN:]
    if rest:
        others = 10 * np.log10(sum(10 ** (sources[name] / 10) for name in rest))
        axes.semilogx(frequency, others, lw=0.9, color="0.4", ls=":", label=f"{len(rest)} further sources")
    axes.set_xlabel("offset from 8 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(np.floor(total.min() / 10) * 10 - 30, np.ceil(max(columns["free ring"].max(), total.max()) / 10) * 10)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=6.5, loc="upper right")
    if args.title:
        axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
