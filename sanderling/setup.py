import importlib
import sys


def missing(names):
    """The packages of names that do not import."""
    found = []
    for name in names:
        try:
            importlib.import_module(name)
        except ImportError:
            found.append(name)
    return found


def main(names):
    if not names:
        print("usage: python3 -m sanderling.setup PACKAGE...", file=sys.stderr)
        return 2
    absent = missing(names)
    if absent:
        print(f"setup: Python package {', '.join(absent)} does not import; run make setup", file=sys.stderr)
        return 1
    print(f"setup: {' '.join(names)} import")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
