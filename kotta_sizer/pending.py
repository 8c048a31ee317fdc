from pathlib import Path


class PendingError(ValueError):
    pass


def keys(path: Path) -> set[str]:
    try:
        rows = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise PendingError(f"{path}: pending list not found") from None
    return {row.split()[0] for row in rows if row.strip() and not row.startswith("#")}


def judge(path: Path, key: str, met: bool) -> str | None:
    # a miss must be listed while it stands, and its row removed once it is met
    listed = key in keys(path)
    if met and listed:
        return f"{key} is met but still listed: remove the row"
    if not met and not listed:
        return f"{key} is not met and not listed"
    return None
