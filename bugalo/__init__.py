import os

# one thread a worker: the benches run side by side on every core, so the
# numerical libraries' own thread pools would only wait on each other. Set
# before numpy, scipy or numba is first imported
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS", "NUMBA_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")
