import hashlib
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

LIBRARY = Path("libs.tech") / "combined" / "sky130.lib.spice"
SPINIT = Path("libs.tech") / "combined" / "spinit"
VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]()@:]*)\s*=\s*(\S+)\s*$")
# ngspice goes on after an unknown control command or a print of a missing vector and
# still exits with 0, so those lines count as errors too
ERROR = re.compile(r"^\s*(error\b|.*\berror:|.*no such command|.*warning from checkvalid|.*is not available)",
                   re.IGNORECASE)


KITS = ("sky130A",)


# with a line of progress asked for and no labels, one line after each batch of this many runs
PROGRESS_EVERY = 20

class SpiceError(RuntimeError):
    pass


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Deck:
    name: str
    title: str
    section: str
    body: str
    values: tuple[str, ...]
    seed: int | None = None
    temp: float | None = None
    extra: dict = field(default_factory=dict, compare=False)


# the Makefile's default too
PDK_ROOT_DEFAULT = "/opt/pdk"


def pdk_root() -> str:
    return os.environ.get("PDK_ROOT") or PDK_ROOT_DEFAULT


def kit_root(kit: str) -> Path:
    if kit not in KITS:
        raise KitError(f"kit {kit!r} is not supported; kotta-sizer draws on {', '.join(KITS)}")
    where = pdk_root()
    root = Path(where) / kit
    if not root.is_dir():
        unset = "" if os.environ.get("PDK_ROOT") else " (PDK_ROOT is not set, so its default)"
        raise KitError(f"kit {kit!r} is not installed under {where}{unset}")
    return root


def library(kit: str) -> Path:
    try:
        path = kit_root(kit) / LIBRARY
    except KitError as error:
        raise SpiceError(str(error)) from None
    if not path.is_file():
        raise SpiceError(f"kit {kit!r} has no model library at {path}")
    return path


def _logical_lines(text: str) -> list[str]:
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def section_lines(kit: str, section: str) -> list[str]:
    # the section's own .param and .include lines, so ngspice skips the .lib scan of the whole file
    path = library(kit)
    lines = _logical_lines(path.read_text())
    sections = [line.split()[1] for line in lines if line.lower().startswith(".lib ") and len(line.split()) == 2]
    if section not in sections:
        raise SpiceError(f"{path}: no section {section!r} (sections: {', '.join(sections)})")

    start = lines.index(f".lib {section}")
    written = []
    for line in lines[start + 1:]:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".endl":
            return written
        if keyword == ".param":
            written.append(line)
        elif keyword == ".include" and len(words) == 2:
            included = (path.parent / words[1].strip("'\"")).resolve()
            if not included.is_file():
                raise SpiceError(f"{path}: section {section} includes {included}, which is missing")
            written.append(f".include {included.as_posix()}")
        else:
            raise SpiceError(f"{path}: section {section} holds a line the runner cannot copy: {line!r}")
    raise SpiceError(f"{path}: section {section} has no .endl")


def spinit(kit: str) -> str:
    path = kit_root(kit) / SPINIT
    if not path.is_file():
        raise SpiceError(f"kit {kit!r} has no ngspice init file at {path}")
    # one thread for each run, since the pool keeps every core busy
    return path.read_text() + "set num_threads=1\n"


def render(deck: Deck, kit: str) -> str:
    lines = [deck.title] + section_lines(kit, deck.section)
    if deck.seed is not None:
        lines.append(f".option seed={deck.seed}")
    if deck.temp is not None:
        lines.append(f".temp {deck.temp:g}")
    lines += [deck.body.rstrip(), ".end", ""]
    return "\n".join(lines)


def parse(deck: Deck, text: str, path: Path) -> dict[str, float]:
    found = {}
    for line in text.splitlines():
        if ERROR.match(line):
            raise SpiceError(f"deck {deck.name}: ngspice reported {line.strip()!r} (see {path})")
        match = VALUE.match(line)
        if match and match.group(1).lower() in {name.lower() for name in deck.values}:
            try:
                number = float(match.group(2))
            except ValueError:
                raise SpiceError(f"deck {deck.name}: {line.strip()!r} is not a number (see {path})") from None
            if not math.isfinite(number):
                raise SpiceError(f"deck {deck.name}: {line.strip()!r} is not finite (see {path})")
            found[match.group(1).lower()] = number

    values = {}
    for name in deck.values:
        if name.lower() not in found:
            raise SpiceError(f"deck {deck.name}: ngspice printed no value for {name} (see {path})")
        values[name] = found[name.lower()]
    return values


def workers_available() -> int:
    return len(os.sched_getaffinity(0))


def fingerprint(text: str) -> str:
    """The deck's text and the files it includes from outside the kit, whose files do not change."""
    digest = hashlib.sha256(text.encode())
    kit = pdk_root()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1].strip("'\""))
            if kit and path.is_relative_to(kit):
                continue
            try:
                digest.update(path.read_bytes())
            except OSError:
                digest.update(f"missing {path}".encode())
    return digest.hexdigest()


def run_one(deck: Deck, work: Path, kit: str, ngspice: str, reuse: bool = False) -> dict[str, float]:
    folder = work / deck.name
    text = render(deck, kit)
    done = folder / "deck.done"
    output = folder / "deck.out"
    # another check's run of the same deck, on the same netlists, is read instead of run again
    if reuse and done.is_file() and output.is_file() and done.read_text() == fingerprint(text):
        return parse(deck, output.read_text(), output)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spinit(kit))
    (folder / "deck.sp").write_text(text)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=environment)
    output.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"deck {deck.name}: ngspice exited with {result.returncode} (see {output})")
    values = parse(deck, result.stdout + result.stderr, output)
    done.write_text(fingerprint(text))
    return values


def run(decks: list[Deck], work: Path, kit: str = "sky130A", workers: int | None = None,
        reuse: bool = False, what: str | None = None, labels: dict[str, str] | None = None,
        every: int | None = None) -> dict[str, dict[str, float]]:
    """Each deck's figures, by name. With what, lines of progress, flushed: one before the runs, then one as
    each labelled deck ends or as each batch of every decks ends."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    names = [deck.name for deck in decks]
    shared = sorted({name for name in names if names.count(name) > 1})
    if shared:
        raise SpiceError(f"decks {', '.join(shared)}: two decks share a name, so they would share a folder")
    if labels is not None and set(labels) != set(names):
        raise SpiceError(f"{what}: the progress labels do not name the decks that run")
    if every is not None and every < 1:
        raise SpiceError(f"{what}: a line every {every} runs cannot be printed")
    for deck in decks:
        section_lines(kit, deck.section)

    total = len(decks)
    workers = min(workers or workers_available(), max(total, 1))
    if what is not None:
        runs = "1 ngspice run" if total == 1 else f"{total} ngspice runs, {workers} at a time"
        print(f"{what}: {runs}", flush=True)

    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_one, deck, work, kit, ngspice, reuse): deck.name for deck in decks}
        try:
            for future in as_completed(futures):
                results[futures[future]] = future.result()
                done = len(results)
                if what is None or total == 1:
                    continue
                if labels is not None:
                    print(f"{what}: {labels[futures[future]]} done, {done} of {total}", flush=True)
                elif every is not None and (done % every == 0 or done == total):
                    print(f"{what}: {done} of {total} done", flush=True)
        except BaseException:
            # runs not yet started are dropped, so a failure is reported as soon as the runs under way end
            for future in futures:
                future.cancel()
            raise
    return {name: results[name] for name in names}
