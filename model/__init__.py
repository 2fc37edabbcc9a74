# ------------------------------------------------------------------------------
# __init__.py  receiver model from block runs
# ------------------------------------------------------------------------------


class ModelError(Exception):
    """A block result that is missing, garbled or out of range."""
