class BuildError(Exception):
    """A build step stopped; the message names the file and the item."""
