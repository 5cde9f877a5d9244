# ------------------------------------------------------------------------------
# __init__.py: maple sizing tool for ring delay lines
# ------------------------------------------------------------------------------


class MapleError(Exception):
    """A bad input or a failed run, reported as one line on stderr."""
