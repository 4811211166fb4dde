#!/usr/bin/env python3
"""Datasheet plot of a 32-bit run: bus voltage and RXD against time.

Usage: python3 scripts/plot_prbs.py RX.DAT OUT.PNG TITLE
RX.DAT is the table that benches/prbs.spice writes (time vbus rxd ...).
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
        columns = {name: [] for name in names}
        for line in handle:
            for name, value in zip(names, line.split()):
                columns[name].append(float(value))
    for needed in ("time", "vbus", "rxd"):
        if needed not in columns or not columns[needed]:
            sys.exit(f"plot_prbs: {path} has no column {needed}")
    return columns


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_prbs.py RX.DAT OUT.PNG TITLE")
    data = read_table(sys.argv[1])
    time_us = [t * 1e6 for t in data["time"]]
    base = data["vbus"][0]

    figure, (bus, rxd) = plt.subplots(2, 1, sharex=True, figsize=(7.0, 3.6), dpi=100)
    bus.plot(time_us, [v - base for v in data["vbus"]], linewidth=0.7)
    bus.set_ylabel("V(BH) - V(BL)\nless its DC (V)")
    bus.grid(True, linewidth=0.3)
    rxd.plot(time_us, data["rxd"], linewidth=0.7, color="tab:red")
    rxd.set_ylabel("RXD (V)")
    rxd.set_xlabel("time (us)")
    rxd.grid(True, linewidth=0.3)
    figure.suptitle(sys.argv[3], fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
