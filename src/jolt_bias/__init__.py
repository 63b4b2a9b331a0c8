# ==============================================================================
# __init__.py    Sizing tool for current references on SG13G2
# ==============================================================================

__version__ = "0.1.0"


class JoltError(Exception):
    """Base of every error that the command line reports without a traceback."""
