#!/usr/bin/env python3
"""Noise bench"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from putsinc import noisebench  # noqa: E402

noisebench.main()
