class ClassquareError(Exception):
    """A fault in the user's input or set-up, reported in one line without a traceback."""
