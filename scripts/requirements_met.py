"""Check that every package of a requirements file is installed"""

import importlib.metadata
import re
import sys


def missing(lines):
    """Names of the required distributions that are not installed.

    Installed distributions are looked up by name, not by module, because some install a module of another name
    (pillow installs PIL).
    """
    absent = []
    for line in lines:
        name = re.split(r"[\s<>=!~;\[#]", line.strip(), maxsplit=1)[0]
        if not name:
            continue
        try:
            importlib.metadata.distribution(name)
        except importlib.metadata.PackageNotFoundError:
            absent.append(name)
    return absent


def main():
    if len(sys.argv) != 2:
        print("usage: requirements_met.py REQUIREMENTS", file=sys.stderr)
        return 2
    try:
        with open(sys.argv[1]) as handle:
            absent = missing(handle)
    except OSError as error:
        print(f"requirements_met: {error}", file=sys.stderr)
        return 2
    if absent:
        print(f"requirements_met: missing {', '.join(absent)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
