"""Run the gisel command line"""

import sys

from gisel.cli import main

sys.exit(main())
