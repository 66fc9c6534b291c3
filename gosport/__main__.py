# =============================================================================
# __main__.py  entry point for python -m gosport
# =============================================================================

import sys

from gosport.cli import main

sys.exit(main())
