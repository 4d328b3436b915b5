#!/usr/bin/env python3
# =============================================================================
# plot_channel.py  channel waveform plot for the datasheet
# =============================================================================

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from waveform import read_wrdata, wave  # noqa: E402


def main(run_folder, picture):
    waves = read_wrdata(os.path.join(run_folder, "channel.dat"))
    time = waves["time"] * 1e6

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 5.5),
                                gridspec_kw={"height_ratios": [1, 1, 2]})
    axes[0].plot(time, wave(waves, "rst_n"), label="rst_n")
    axes[0].plot(time, wave(waves, "cal_done"), label="cal_done")
    axes[0].plot(time, wave(waves, "en"), label="en", linestyle="--")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper left", fontsize=7, ncol=3)

    code = sum(((wave(waves, f"phase{bit}") > 0.6) * (1 << bit)) for bit in range(3))
    axes[1].step(time, code, where="post", color="tab:purple")
    axes[1].set_ylabel("phase code")

    axes[2].plot(time, wave(waves, "outp") - wave(waves, "outn"), linewidth=0.6)
    axes[2].set_ylabel("outp - outn (V)")
    axes[2].set_xlabel("time (us)")

    figure.suptitle("alpen-beam channel at tt, skip level 4 (extracted dtc_core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_channel.py RUN_FOLDER PICTURE")
    main(sys.argv[1], sys.argv[2])
