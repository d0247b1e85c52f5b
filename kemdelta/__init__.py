"""Measurement code for the kemdelta modulator benches."""

import os

# One BLAS thread: the benches' matrices are small, and on a loaded machine extra threads spin
# for far longer than the work they share.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
