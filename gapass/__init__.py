"""gapass: capacitor-less LDO regulators on IHP SG13G2."""
import os

# One BLAS thread a process, set before anything imports numpy: the benches parse and fit (Zout,
# loop gain) in many worker threads at once, and OpenBLAS otherwise starts a thread per core for
# each call (measured: load average 20 on 8 cores, a 1 s batch taking 50 s). The runs' parallelism
# is gapass's own (JOBS), one ngspice thread each.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
