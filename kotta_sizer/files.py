from pathlib import Path


def read_text(path: str | Path, what: str, error: type[Exception], missing: str = "") -> str:
    """The file's text, or error with one line naming the path, what the file is and what went wrong;
    missing follows "not found" where a command writes the file."""
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise error(f"{path}: {what} not found{missing}") from None
    except OSError as failure:
        raise error(f"{path}: {what} not readable ({failure.strerror or failure})") from None
    except UnicodeDecodeError:
        raise error(f"{path}: {what} is not text") from None
