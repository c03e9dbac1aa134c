"""tonebit measurements."""

import os

# Hold OpenBLAS to one thread before numpy loads. The model's small matrix products gain nothing
# from more, and the idle threads spin, which doubles the CPU time on a shared machine.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
