#!/usr/bin/env python3
"""Start-up bench figures"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from putsinc import samplerbench  # noqa: E402

samplerbench.main_startup()
