from pathlib import Path

from kotta_sizer import files


class PendingError(ValueError):
    pass


def rows(path: Path) -> dict[str, str]:
    """Each open item's key with its reason."""
    lines = files.read_text(path, "pending list", PendingError).splitlines()
    found = {}
    for line in lines:
        words = line.split(maxsplit=1)
        if words and not line.startswith("#"):
            found[words[0]] = words[1] if len(words) > 1 else ""
    return found


def keys(path: Path) -> set[str]:
    return set(rows(path))


def judge(path: Path, key: str, met: bool) -> str | None:
    # a miss must be listed while it stands, and its row removed once it is met
    listed = key in keys(path)
    if met and listed:
        return f"{key} is met but still listed: remove the row"
    if not met and not listed:
        return f"{key} is not met and not listed"
    return None


def listed(path: Path, key: str, met_line: str | None, miss: str | None) -> str:
    """The line to print for a judged comparison whose miss stands on the pending list."""
    verdict = judge(path, key, miss is None)
    if verdict:
        raise PendingError(f"{verdict}: {miss}" if miss else verdict)
    return met_line if miss is None else f"listed miss {key}: {miss}"
