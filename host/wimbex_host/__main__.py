"""Decode WIMBEX decision records: python -m wimbex_host FORCED0 FORCED1 VOLT:RECORD ..."""
import argparse
import sys

from .decode import DecodeError, code, estimate_beta, fit_gain, offset, reconstruct

POINTS_HELP = """\
Each point is the differential input in volts and the record of its conversion, joined by a colon,
for example -0.57:000000111000110 or +0.55:111110010110100. A record is 15 decisions, b1 first.
A negative voltage is written as it is and needs no '--' before it."""


def build_parser():
    parser = argparse.ArgumentParser(prog="wimbex_host", description=__doc__, epilog=POINTS_HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("forced_low", help="record of the estimation conversion with b1 forced to 0")
    parser.add_argument("forced_high", help="record of the estimation conversion with b1 forced to 1")
    parser.add_argument("points", nargs="+", metavar="VOLT:RECORD", help="input voltage and record of a conversion")
    return parser


def main(argv=None):
    parser = build_parser()
    argv = list(sys.argv[1:] if argv is None else argv)

    # Only -h and --help are options. Everything else goes behind '--', because argparse takes a point such as
    # -0.57:RECORD for an unknown option (its negative-number test does not allow the colon).
    if "-h" in argv or "--help" in argv:
        parser.parse_args(["--help"])
    args = parser.parse_args(["--"] + [word for word in argv if word != "--"])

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
