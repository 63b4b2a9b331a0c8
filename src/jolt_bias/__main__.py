# ==============================================================================
# __main__.py    python -m jolt_bias runs the command line
# ==============================================================================

import sys

from jolt_bias.cli import main

sys.exit(main())
