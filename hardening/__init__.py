class HardeningError(Exception):
    """A run or an input that gives no verdict."""
