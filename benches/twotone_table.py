"""Two-tone table of the chain from the run folders that make twotone leaves."""

import sys

from anise.errors import MeasurementError
from anise.report import twotone_records


def main(top):
    runs = twotone_records(top)

    print("| corner | tone (dBm) | gain (dB) | IIP3 from 9 MHz (dBm) | IIP3 from 12 MHz (dBm) | IM3 slope | fundamental slope |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    for corner, levels in runs.items():
        if len(levels) != 2:
            raise MeasurementError(f"{corner}: {len(levels)} levels, two are needed for the slopes")
        low, high = (levels[level] for level in sorted(levels))
        step = high["p_in_dbm"] - low["p_in_dbm"]
        im3_slope = (high["im3_low_db"] + high["im3_high_db"] - low["im3_low_db"] - low["im3_high_db"]) / 2 / step
        fund_slope = (high["fund_db"] - low["fund_db"]) / step
        for run in (low, high):
            print(f"| {corner} | {run['p_in_dbm']:.1f} | {run['gain_db']:.2f} | {run['iip3_low_dbm']:.2f} | "
                  f"{run['iip3_high_dbm']:.2f} | {im3_slope:.2f} | {fund_slope:.2f} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: twotone_table.py RUN_FOLDER")
    try:
        main(sys.argv[1])
    except (MeasurementError, OSError, ValueError) as error:
        sys.exit(f"twotone_table: {error}")
