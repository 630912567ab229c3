#!/usr/bin/env python3
"""Write the PWL sources of the link or wake bench: stimulus.py link|wake OUTPUT."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from mikpad.stimulus import INCLUDES  # noqa: E402


def main(argv):
    if len(argv) != 3 or argv[1] not in INCLUDES:
        sys.exit(f"usage: {argv[0]} {{{'|'.join(INCLUDES)}}} OUTPUT")
    with open(argv[2], "w") as handle:
        handle.write(INCLUDES[argv[1]]())


if __name__ == "__main__":
    main(sys.argv)
