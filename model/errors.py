class ParameterError(Exception):
    """A model parameter that is missing, garbled or out of its range."""
