# TOML files

import tomllib
from pathlib import Path


def load(path, error, kind, missing="no such file"):
    """The tables of one TOML file. Every failure raises error with the file's path; kind names what the file
    should be (a limits file), and missing is said of a file that is not there."""
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise error(f"{path}: {missing}") from None
    except IsADirectoryError:
        raise error(f"{path}: is a folder, not {kind}") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not a text file, so not {kind}") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: not TOML ({failure})") from None
    except OSError as failure:
        raise error(f"{path}: cannot be read ({failure.strerror})") from None
