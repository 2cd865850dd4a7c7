#!/usr/bin/env python3
"""CMFB loop phase margin and start-up"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from putsinc import loopbench  # noqa: E402

loopbench.main(["cmfb"])
