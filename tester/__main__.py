"""python3 -m tester RECORD fits a CAL ladder record and prints its figures and verdict."""

import sys

from .ladder import main

sys.exit(main(sys.argv))
