import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from liftslew.errors import MeasurementError
from liftslew.waveform import read_table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the typical integration cycle.")
    parser.add_argument("data", help="cycle.dat written by the cycle testbench")
    parser.add_argument("png", help="picture to write")
    args = parser.parse_args(argv)

    try:
        table = read_table(args.data)
    except MeasurementError as error:
        print(f"plot_cycle: {error}", file=sys.stderr)
        return 1

    time_us = table["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, dpi=90)
    top.plot(time_us, table["v(out)"], label="OUT", linewidth=1)
    top.plot(time_us, table["v(hold)"], label="HOLD", linewidth=1)
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(time_us, (table["v(bl)"] - table["v(vref)"]) * 1e3, linewidth=1, color="tab:red")
    bottom.set_ylabel("BL - VREF (mV)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.suptitle("liftslew integration cycles at typ, lift_ota extracted (cycle testbench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
