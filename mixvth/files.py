import tomllib
from pathlib import Path

from mixvth.errors import BuildError


def read_toml(path, what):
    """A TOML input as a dict, or a BuildError that names the file and what it is."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BuildError(f"{path}: {what} not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BuildError(f"{path}: {what} does not parse: {error}") from None
