"""Decode WIMBEX decision records: python -m wimbex_host FORCED0 FORCED1 VOLT:RECORD ..."""
import argparse
import sys

from .decode import DecodeError, code, estimate_beta, fit_gain, offset, reconstruct


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wimbex_host", description=__doc__)
    parser.add_argument("forced_low", help="record of the estimation conversion with b1 forced to 0")
    parser.add_argument("forced_high", help="record of the estimation conversion with b1 forced to 1")
    parser.add_argument("points", nargs="+", help="input voltage and record, as VOLT:RECORD")
    args = parser.parse_args(argv)
    try:
        beta = estimate_beta(args.forced_low, args.forced_high)
        zero = offset(args.forced_low, args.forced_high, beta)
        pairs = []
        for point in args.points:
            volt, separator, record = point.partition(":")
            if not separator:
                raise DecodeError(f"point {point!r} is not VOLT:RECORD")
            pairs.append((float(volt), reconstruct(record, beta) - zero))
        gain, error, _ = fit_gain([x for _, x in pairs], [volt for volt, _ in pairs])
    except (DecodeError, ValueError) as failure:
        print(f"wimbex_host: {failure}", file=sys.stderr)
        return 2
    print(f"beta = {beta:.6f}")
    for volt, x in pairs:
        print(f"{volt:+.4f} V  code {code(x, gain)}")
    print(f"error_lsb = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
