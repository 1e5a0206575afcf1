# IIP3 figures from the two-tone runs

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from lna_measure import iip3

sys.exit(iip3.main([os.environ["SIGNOFF_DIR"]]))
