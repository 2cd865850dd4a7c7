#!/usr/bin/env python3
"""Image-rejection trim bench"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from putsinc import imagetrim  # noqa: E402

imagetrim.main()
