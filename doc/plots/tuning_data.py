#!/usr/bin/env python3
"""Band frequencies at both ends of the pump window, from an osc bench log, as columns for gnuplot."""

import re
import sys


def main(log, out, vlow, vhigh):
    text = open(log).read()
    low = {int(band): float(value) for band, value in re.findall(r"(?m)^flo_b(\d\d) = (\S+)", text)}
    high = {int(band): float(value) for band, value in re.findall(r"(?m)^fhi_b(\d\d) = (\S+)", text)}
    if len(low) != 64 or len(high) != 64:
        sys.exit(f"{log}: {len(low)} flo_bNN and {len(high)} fhi_bNN lines, 64 of each expected")
    with open(out, "w") as table:
        table.write("# band vctrl_v f_ghz, one block a band\n")
        for band in range(64):
            table.write(f"{band} {vlow} {low[band]}\n{band} {vhigh} {high[band]}\n\n")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: tuning_data.py OSC_LOG OUT VCTRL_LOW VCTRL_HIGH")
    main(sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4]))
