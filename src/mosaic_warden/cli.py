import sys

from . import build


def main(argv=None):
    return build.main(sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
