# kemdelta first, so that its vector-code settings hold before NumPy loads
import kemdelta  # noqa: F401
