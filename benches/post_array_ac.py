"""Post script of bench array_ac: reads the 32-code admittance sweep that the deck wrote
(array_ac.txt: 'code re(Y) im(Y)' per line, port admittance at 790 MHz) and prints the
array's figures as 'name = number'. Fails on a missing or garbled sweep."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from slotmeas import MeasurementError  # noqa: E402
from slotmeas.admittance import array_figures, read_sweep  # noqa: E402

FREQ_HZ = 790e6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = array_figures(read_sweep(os.path.join(folder, "array_ac.txt")), FREQ_HZ)
    except MeasurementError as error:
        print(f"array_ac: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
