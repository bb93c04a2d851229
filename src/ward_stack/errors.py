"""Error of a bad input."""


class WardError(Exception):
    """A bad input, a missing file or a failed run, which the command line reports in one line with exit status 2."""
