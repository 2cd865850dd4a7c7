#!/usr/bin/env python3
"""gm two-tone IM3 from the summing node currents"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from putsinc import spectrum  # noqa: E402

TONES = (50e6, 51e6)
WINDOW = (0.2e-6, 1.2e-6)


def main():
    path = os.path.join(os.environ["SIGNOFF_DIR"], "im3.txt")
    time, currents = spectrum.read_transient(path, ["sump", "sumn"])
    differential = currents["sump"] - currents["sumn"]
    im3_dbc, amplitudes = spectrum.two_tone_im3(time, differential, *TONES, *WINDOW)
    for freq, amplitude in amplitudes.items():
        print(f"tone_{freq / 1e6:.0f}mhz_ua = {amplitude * 1e6:.4f}")
    print(f"im3_dbc = {im3_dbc:.2f}")


if __name__ == "__main__":
    main()
