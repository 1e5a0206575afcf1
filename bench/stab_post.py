# Stability figures from the ring-down runs

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from lna_measure import ringdown

sys.exit(ringdown.main([os.environ["SIGNOFF_DIR"]]))
