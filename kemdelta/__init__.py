"""Measurement code for the kemdelta modulator benches."""

import os

# One BLAS thread: the benches' matrices are small, and on a loaded machine extra threads spin
# for far longer than the work they share.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

# The same vector code on every machine. The loop is chaotic, so the different rounding of
# NumPy's AVX-512 loops and OpenBLAS's AVX-512 kernels moves its bits after a few hundred cycles,
# and with them a record's digest or one tone's SNDR. This needs AVX2.
os.environ.setdefault("NPY_DISABLE_CPU_FEATURES", "X86_V4 AVX512_ICL AVX512_SPR")
os.environ.setdefault("OPENBLAS_CORETYPE", "Haswell")
