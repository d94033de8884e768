"""python3 -m measure BENCH prints one bench run's figures as name = number."""

import sys

from .readout import main

sys.exit(main(sys.argv))
