import os

# numpy and scipy on one thread, as ngspice runs, so that parallel benches do not oversubscribe
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
