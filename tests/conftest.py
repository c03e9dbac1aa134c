"""Test set-up."""

# Import tonebit before any test module loads numpy, so that its OpenBLAS thread limit applies.
import tonebit  # noqa: F401
