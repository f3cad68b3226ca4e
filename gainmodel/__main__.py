# ======================================================================
# __main__.py  Command-line entry of the gain model
# ======================================================================

import sys

from .bench import main

sys.exit(main())
