"""python -m flenbit.client [--variant V] [--rows R] [--cols C] [--period NS]"""
import argparse
import sys

from .flow import make_client


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m flenbit.client")
    ap.add_argument("--variant", default="8t_1w1r")
    ap.add_argument("--rows", type=int, default=4)
    ap.add_argument("--cols", type=int, default=4)
    ap.add_argument("--period", type=float, default=5.0, help="clock period, ns")
    a = ap.parse_args(argv)
    r = make_client(a.variant, a.rows, a.cols, a.period)
    ok = (r["drc"]["errors"] == 0 and r["lvs"]["match"] and r["sim"]["ok"] and r["lvs_fault_caught"]
          and r["sta"]["setup_slack"] is not None and r["sta"]["setup_slack"] >= 0
          and r["sta"]["hold_slack"] is not None and r["sta"]["hold_slack"] >= 0)
    print("client:", "PASS" if ok else "FAIL", "(reports/client.md)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
