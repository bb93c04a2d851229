"""The one error kind that ward-stack reports as a clear message (no traceback) and exit status 2."""


class WardError(Exception):
    """A bad input, a missing file or a failed run, named so that the user can act on it."""
