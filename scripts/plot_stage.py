#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import column, read_table  # noqa: E402


def main(table_path, image_path):
    table = read_table(table_path)
    time = column(table, "time") * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, column(table, "vout"), label="out", linewidth=0.9)
    top.plot(time, column(table, "vin"), label="in", linewidth=0.9)
    top.set_ylabel("V")
    top.legend(loc="upper right")
    top.grid(alpha=0.3)
    bottom.plot(time, column(table, "vclk"), label="clk", linewidth=0.7)
    bottom.plot(time, column(table, "vp2"), label="p2", linewidth=0.7)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper right")
    bottom.set_xlim(0, 1000)
    figure.suptitle("stage transient, tt, OTA core extracted (stage bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(image_path, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
