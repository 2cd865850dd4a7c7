#!/usr/bin/env python3
"""Running bench figures"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from putsinc import runningbench  # noqa: E402

runningbench.main()
