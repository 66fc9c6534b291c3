# =============================================================================
# errors.py  error class of every gosport command
# =============================================================================


class DesignError(Exception):
    """A design or data file that cannot be used, with a one-line reason."""
