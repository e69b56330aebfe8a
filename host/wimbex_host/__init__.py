"""Host-side decoding of WIMBEX decision records."""
from .decode import (
    FULL_SCALE_V, LSB_V, STEPS, DecodeError, beta_error, code, estimate_beta, fit_gain, offset, parse_record,
    reconstruct, signs,
)

__all__ = [
    "FULL_SCALE_V", "LSB_V", "STEPS", "DecodeError", "beta_error", "code", "estimate_beta", "fit_gain", "offset",
    "parse_record", "reconstruct", "signs",
]
