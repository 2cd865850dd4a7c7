#!/usr/bin/env python3
"""Real-number model bench"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from putsinc import modelbench  # noqa: E402

modelbench.main()
