"""Write one spiral of the deck study to GDS: variant.py CASE.yaml OUT.gds [--underpass LAYER ...]"""
import argparse

from galena_tank.design import load
from galena_tank.primitives.spiral import draw
from galena_tank.tech.export import Writer


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("case")
    parser.add_argument("out")
    parser.add_argument("--underpass", action="append", help="an underpass layer in place of the stack's own, may be repeated")
    args = parser.parse_args()
    writer = Writer()
    writer.add_design(draw(load(args.case).spiral, "spiral", underpass=args.underpass))
    writer.write(args.out, "spiral")


if __name__ == "__main__":
    main()
