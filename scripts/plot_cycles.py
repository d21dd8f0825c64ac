import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from rubis_meas.measure import column, read_table

# the first storage of channel a, its handover to channel b and the start of its pulse
ZOOM_US = (3.3, 5.3)


def main(data_path, image_path):
    wave = read_table(data_path)
    time_us = column(wave, "time") * 1e6

    figure = plt.figure(figsize=(11, 5.5))
    grid = figure.add_gridspec(3, 2, height_ratios=[3, 3, 1], width_ratios=[3, 2])

    # four cycles
    current_axis = figure.add_subplot(grid[0:2, 0])
    current_axis.plot(time_us, column(wave, "i_out") * 1e6, label="I(out)")
    current_axis.plot(time_us, column(wave, "i_dac") * 1e6, label="I(dac line)", alpha=0.6)
    current_axis.set_ylabel("current (uA)")
    current_axis.set_title("four cycles")
    current_axis.legend(loc="upper right")
    current_axis.grid(True, alpha=0.3)

    logic_axis = figure.add_subplot(grid[2, 0], sharex=current_axis)
    logic_axis.plot(time_us, column(wave, "stim"), label="stim")
    logic_axis.plot(time_us, column(wave, "flag"), label="flag")
    logic_axis.set_xlabel("time (us)")
    logic_axis.set_ylabel("V")
    logic_axis.legend(loc="upper right")
    logic_axis.grid(True, alpha=0.3)

    # one storage
    inside = (time_us >= ZOOM_US[0]) & (time_us <= ZOOM_US[1])
    zoom_current = figure.add_subplot(grid[0, 1])
    zoom_current.plot(time_us[inside], column(wave, "i_dac")[inside] * 1e6, label="I(dac line)")
    zoom_current.plot(time_us[inside], column(wave, "i_out")[inside] * 1e6, label="I(out)")
    zoom_current.set_ylabel("current (uA)")
    zoom_current.set_title("first storage, handover, pulse start")
    zoom_current.legend(loc="center right", fontsize=8)
    zoom_current.grid(True, alpha=0.3)

    zoom_voltage = figure.add_subplot(grid[1:3, 1], sharex=zoom_current)
    for name in ("x", "g", "vc"):
        zoom_voltage.plot(time_us[inside], column(wave, name)[inside], label=name)
    zoom_voltage.plot(time_us[inside], column(wave, "s1")[inside] / 3, label="S1 gate / 3", alpha=0.5)
    zoom_voltage.set_xlabel("time (us)")
    zoom_voltage.set_ylabel("V")
    zoom_voltage.legend(loc="upper left", fontsize=8)
    zoom_voltage.grid(True, alpha=0.3)

    figure.suptitle("RUBIS, four cycles at tt (extracted core, logic event-driven)")
    figure.tight_layout()
    figure.savefig(image_path, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
