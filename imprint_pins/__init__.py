import os

# one thread per process: the pool runs one job a core, and a threaded solver in each would fight the others
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
