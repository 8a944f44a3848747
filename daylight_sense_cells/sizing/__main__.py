"""Run the sizing command line."""

import sys

from daylight_sense_cells.sizing.cli import main

sys.exit(main())
