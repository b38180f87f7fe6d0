import os

# one BLAS thread a test process: the plant and model tests ran at several times the CPU otherwise
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
