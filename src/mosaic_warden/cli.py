import sys

from .build import BuildError, gds, lef


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "characterise":
        from .characterise.run import main as characterise
        return characterise(argv[1:])
    if argv and argv[0] == "liberty":
        from .characterise.library import main as liberty
        return liberty(argv[1:])
    if argv and argv[0] == "specify":
        from .characterise.specify import main as specify
        return specify(argv[1:])
    if argv and argv[0] == "strike":
        from .seu.campaign import main as strike
        return strike(argv[1:])
    if argv and argv[0] == "write":
        from .seu.write import main as write
        return write(argv[1:])
    if len(argv) < 2 or argv[0] not in ("gds", "lef", "views"):
        print("usage: mosaic-warden {gds|lef|views} CELL... | characterise CELL CORNER | liberty CORNER | specify CELL "
              "| strike CELL | write CELL",
              file=sys.stderr)
        return 2
    try:
        for cell in argv[1:]:
            if argv[0] in ("gds", "views"):
                print(gds(cell))
            if argv[0] in ("lef", "views"):
                print(lef(cell))
    except BuildError as error:
        print(f"mosaic-warden: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
