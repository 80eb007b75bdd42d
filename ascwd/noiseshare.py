"""Share of the feedback network in the output noise"""

import argparse
import re
import sys

import numpy as np

from ascwd import rawfile

# the total of each rppd of the feedback network, not its body and end parts
DEVICE = re.compile(r"onoise_n\.xdut\.xfb\.[^.\s]+\.nr1", re.IGNORECASE)


class NoiseError(ValueError):
    pass


def column(columns, name):
    found = [values for found, values in columns if found.lower() == name]
    if len(found) != 1:
        raise NoiseError(f"{len(found)} vectors named {name}, expected one")
    return np.real(found[0])


def feedback_noise(columns):
    """The feedback network's output noise density from (name, array) pairs, its devices summed in power."""
    names = [name for name, _ in columns if DEVICE.fullmatch(name)]
    if not names:
        raise NoiseError("no noise contribution of an rppd in xdut.xfb")
    return np.sqrt(sum(column(columns, name.lower()) ** 2 for name in names))


def share(columns):
    """The feedback network's share of the integrated output noise power, in percent."""
    frequency = column(columns, "frequency")
    total = column(columns, "onoise_spectrum")
    if frequency.size < 2 or not np.all(np.diff(frequency) > 0):
        raise NoiseError("the frequencies do not rise")
    network = feedback_noise(columns)
    whole = np.trapezoid(total ** 2, frequency)
    if not whole > 0:
        raise NoiseError("the output noise integrates to no power")
    return 100 * np.trapezoid(network ** 2, frequency) / whole


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="noise1 plot written by bench/noise.sp")
    arguments = parser.parse_args(argv)

    # weigh Rin and Rf against the whole
    print(f"reading {arguments.raw}", flush=True)
    try:
        percent = share(rawfile.read_columns(arguments.raw))
    except (rawfile.RawFileError, NoiseError) as error:
        sys.exit(f"noiseshare: {error}")
    print(f"rppd_share_pct = {percent:.4g}")


if __name__ == "__main__":
    main()
