import re
import sys


def read_count(path, key):
    """The count N of the one line 'KEY = N' in a log."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}")
    values = [int(match.group(1)) for line in lines
              if (match := re.fullmatch(rf"{re.escape(key)} = (\d+)", line.strip()))]
    mentions = [line for line in lines if line.strip().startswith(f"{key} ")]
    if len(values) != 1 or len(mentions) != 1:
        raise ValueError(f"{path}: {len(mentions)} lines start with '{key}', {len(values)} read as a count")
    return values[0]


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: figure.py LOG KEY NAME")
    path, key, name = arguments
    try:
        print(f"{name} = {read_count(path, key)}")
    except ValueError as error:
        raise SystemExit(str(error))


if __name__ == "__main__":
    main(sys.argv[1:])
