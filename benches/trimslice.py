"""trimslice testbench figures"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from putsinc import edges, switches  # noqa: E402

edges.run("trimslice", switches.trimslice_figures)
