# S-parameter and stability figures from the Touchstone files

import os
import re
import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "python"))

from lna_measure import match, rollett

# Take the band figures at the code that every bench applies
text = (root / "netlist" / "trim_code.spice").read_text()
code = int(re.search(r"(?m)^\.param\s+trim_code\s*=\s*(\d)\s*$", text)[1])

folder = Path(os.environ["SIGNOFF_DIR"])
files = sorted(str(path) for path in folder.glob("en*+code*.s2p"))
if len(files) != 16:
    sys.exit(f"sparam_post: expected 16 Touchstone files in {folder}, found {len(files)}")
main = str(folder / f"en1+code{code}.s2p")
sys.exit(rollett.main(["--main", main, *files]) or match.main([main]))
