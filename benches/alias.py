#!/usr/bin/env python3
"""Alias bench figures"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from putsinc import heldbench  # noqa: E402

heldbench.main_alias()
