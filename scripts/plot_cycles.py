import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from rubis_meas.measure import read_table


def main(data_path, image_path):
    wave = read_table(data_path)
    time_us = wave["time"] * 1e6

    figure, (current_axis, logic_axis) = plt.subplots(2, 1, sharex=True, figsize=(8, 4.5),
                                                       gridspec_kw={"height_ratios": [3, 1]})
    current_axis.plot(time_us, wave["i_out"] * 1e6, label="I(out)")
    current_axis.plot(time_us, wave["i_dac"] * 1e6, label="I(dac line)", alpha=0.6)
    current_axis.set_ylabel("current (uA)")
    current_axis.legend(loc="upper right")
    current_axis.grid(True, alpha=0.3)

    logic_axis.plot(time_us, wave["stim"], label="stim")
    logic_axis.plot(time_us, wave["flag"], label="flag")
    logic_axis.set_xlabel("time (us)")
    logic_axis.set_ylabel("V")
    logic_axis.legend(loc="upper right")
    logic_axis.grid(True, alpha=0.3)

    figure.suptitle("RUBIS, four cycles at tt (schematic)")
    figure.tight_layout()
    figure.savefig(image_path, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
