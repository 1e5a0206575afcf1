# Test setup

import os

# Hold BLAS to one thread before numpy loads, because it otherwise starts one per core.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")
