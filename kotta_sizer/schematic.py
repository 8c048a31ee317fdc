import math
import re
import shlex
import shutil
from dataclasses import dataclass, replace
from pathlib import Path

from kotta_sizer.patterns import PATTERNS
from kotta_sizer.sizes import Capacitor, Device, SizesError, SizesFile, array_key, read, unformable
from kotta_sizer.spice import KitError, kit_root

KIT_LIBRARY = "sky130_fd_pr/"
KIT_PREFIX = "sky130_fd_pr__"
LABELS = ("lab_pin.sym", "lab_wire.sym")
PATTERN_ROWS = "kotta:pattern:"

# copies go right of everything drawn, one device pitch apart, because xschem joins pins that coincide
PITCH = 160

INSTANCE = re.compile(r"C \{(?P<symbol>[^{}]*)\} (?P<x>\S+) (?P<y>\S+) (?P<rotation>[0-3]) (?P<flip>[01]) "
                      r"\{(?P<properties>.*)\}\s*\Z", re.DOTALL)
NUMBERED = re.compile(r"(?P<name>.+)_(?P<index>\d+)")


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    record: int
    symbol: str
    x: float
    y: float
    rotation: int
    flip: int
    properties: str

    @property
    def name(self) -> str:
        return attribute(self.properties, "name") or ""

    @property
    def is_label(self) -> bool:
        return Path(self.symbol).name in LABELS

    @property
    def is_kit(self) -> bool:
        return self.symbol.startswith(KIT_LIBRARY)


# records and attributes

def split_records(text: str, path: Path) -> list[str]:
    """The file's records, each with its line end, so that joining them gives the file back."""
    records, start, depth, index = [], 0, 0, 0
    while index < len(text):
        char = text[index]
        if char == "\\":
            index += 2
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise SchematicError(f"{path}: unbalanced braces near character {index}")
        elif char == "\n" and depth == 0:
            records.append(text[start:index + 1])
            start = index + 1
        index += 1
    if depth:
        raise SchematicError(f"{path}: a brace opened near the end is never closed")
    if start < len(text):
        records.append(text[start:])
    return records


def bare(record: str) -> list[str]:
    """The record's words with every braced field collapsed to {}."""
    words, depth = [], 0
    for piece in re.split(r"(\\.|[{}])", record):
        if piece == "{":
            depth += 1
            if depth == 1:
                words.append(" {} ")
        elif piece == "}":
            depth -= 1
        elif depth == 0:
            words.append(piece)
    return "".join(words).split()


def points(words: list[str]) -> list[tuple[float, float]]:
    """The corners, ends and anchors of a wire, line, box, polygon, arc or text."""
    kind = words[0] if words else ""
    if kind == "A":
        x, y, radius = (float(value) for value in words[2:5])
        return [(x - radius, y - radius), (x + radius, y + radius)]
    numbers = {"N": words[1:5], "L": words[2:6], "B": words[2:6], "T": words[2:4]}.get(kind)
    if kind == "P":
        numbers = words[3:3 + 2 * int(words[2])]
    values = [float(value) for value in numbers or []]
    return list(zip(values[0::2], values[1::2]))


def _value_pattern(key: str) -> re.Pattern:
    return re.compile(rf'(?<!\S){re.escape(key)}=("(?:[^"\\]|\\.)*"|\S*)')


def attribute(properties: str, key: str) -> str | None:
    match = _value_pattern(key).search(properties)
    return match.group(1).strip('"') if match else None


def with_attribute(properties: str, key: str, value: str) -> str:
    pattern = _value_pattern(key)
    if pattern.search(properties):
        return pattern.sub(lambda match: f"{key}={value}", properties, count=1)
    return f"{properties} {key}={value}" if properties else f"{key}={value}"


def number_text(value: float) -> str:
    return f"{value:.10g}"


def instance_record(symbol: str, x: float, y: float, rotation: int, flip: int, properties: str) -> str:
    return f"C {{{symbol}}} {number_text(x)} {number_text(y)} {rotation} {flip} {{{properties}}}\n"


# symbols

def library(kit: str, cells: Path) -> list[Path]:
    """The folders that xschemrc searches for symbols: xschem's own, the kit's, then the project's cells."""
    folders = []
    program = shutil.which("xschem")
    if program:
        share = Path(program).resolve().parents[1] / "share" / "xschem" / "xschem_library"
        folders += [share / "devices", share]
    try:
        folders.append(kit_root(kit) / "libs.tech" / "xschem")
    except KitError as error:
        raise SchematicError(str(error)) from None
    return folders + [cells]


class Symbols:
    def __init__(self, folders: list[Path]):
        self.folders = folders
        self.cache = {}

    def _load(self, symbol: str):
        if symbol in self.cache:
            return self.cache[symbol]
        found = next((folder / symbol for folder in self.folders if (folder / symbol).is_file()), None)
        if found is None:
            raise SchematicError(f"symbol {symbol} is not in any of {', '.join(map(str, self.folders))}")
        pins, drawn = [], []
        for record in split_records(found.read_text(), found):
            words = bare(record)
            try:
                corners = points(words)
            except (ValueError, IndexError):
                raise SchematicError(f"{found}: cannot read {record.strip()!r}") from None
            drawn += corners
            if words[:2] == ["B", "5"]:
                pins.append(((corners[0][0] + corners[1][0]) / 2, (corners[0][1] + corners[1][1]) / 2))
        box = None
        if drawn:
            xs, ys = [x for x, _ in drawn], [y for _, y in drawn]
            box = (min(xs), min(ys), max(xs), max(ys))
        self.cache[symbol] = (pins, box)
        return self.cache[symbol]

    def pins(self, instance: Instance) -> list[tuple[float, float]]:
        return [placed(instance, x, y) for x, y in self._load(instance.symbol)[0]]

    def corners(self, instance: Instance) -> list[tuple[float, float]]:
        box = self._load(instance.symbol)[1]
        if box is None:
            return [(instance.x, instance.y)]
        x0, y0, x1, y1 = box
        return [placed(instance, x0, y0), placed(instance, x1, y1)]


def placed(instance: Instance, x: float, y: float) -> tuple[float, float]:
    # xschem mirrors about the symbol's origin first, then turns it by quarter turns
    if instance.flip:
        x = -x
    turned = [(x, y), (-y, x), (-x, -y), (y, -x)][instance.rotation]
    return (round(instance.x + turned[0], 6), round(instance.y + turned[1], 6))


# one schematic

class Schematic:
    def __init__(self, path: Path, symbols: Symbols):
        self.path = path
        self.symbols = symbols
        try:
            self.text = path.read_text()
        except FileNotFoundError:
            raise SchematicError(f"{path}: schematic not found") from None
        self.records = split_records(self.text, path)
        self.instances = []
        for index, record in enumerate(self.records):
            if not record.startswith("C "):
                continue
            match = INSTANCE.match(record)
            try:
                self.instances.append(Instance(index, match["symbol"], float(match["x"]), float(match["y"]),
                                               int(match["rotation"]), int(match["flip"]), match["properties"]))
            except (TypeError, ValueError):
                raise SchematicError(f"{path}: cannot read the instance record {record.strip()!r}") from None

    def labels_on(self, instance: Instance) -> list[list[Instance]]:
        labels = [other for other in self.instances if other.is_label]
        return [[label for label in labels if (label.x, label.y) == pin] for pin in self.symbols.pins(instance)]

    def right_edge(self) -> float:
        found = []
        for record in self.records:
            try:
                found += [x for x, _ in points(bare(record))]
            except (ValueError, IndexError):
                raise SchematicError(f"{self.path}: cannot read {record.strip()!r}") from None
        for instance in self.instances:
            found += [x for x, _ in self.symbols.corners(instance)]
        return max(found)


def own_cells(top: str, cells: Path, symbols: Symbols) -> list[str]:
    """The top cell and every cell below it that has a schematic of its own in cells/."""
    found, waiting = [], [top]
    while waiting:
        cell = waiting.pop(0)
        if cell in found:
            continue
        found.append(cell)
        for instance in Schematic(cells / cell / f"{cell}.sch", symbols).instances:
            below = Path(instance.symbol)
            if below.parent.name == below.stem and (cells / below.with_suffix(".sch")).is_file():
                waiting.append(below.stem)
    return found


def _owner(name: str, devices: list[Device]) -> Device | None:
    exact = next((device for device in devices if device.name == name), None)
    match = NUMBERED.fullmatch(name)
    if exact or not match:
        return exact
    return next((device for device in devices if device.name == match["name"]), None)


def _order(name: str) -> int:
    match = NUMBERED.fullmatch(name)
    return int(match["index"]) if match else -1


def _check_model(instance: Instance, model: str, path: Path):
    drawn = KIT_PREFIX + (attribute(instance.properties, "model") or "")
    if drawn != model:
        raise SchematicError(f"{path}: {instance.name} is drawn as {drawn}, and the sizes file says {model}")


def _label_names(schematic: Schematic):
    taken = {instance.name for instance in schematic.instances}
    number = 0
    while True:
        number += 1
        if f"l{number}" not in taken:
            yield f"l{number}"


def _with_properties(record: str, properties: str) -> str:
    match = INSTANCE.match(record)
    return record[:match.start("properties")] + properties + record[match.end("properties"):]


def sized(schematic: Schematic, devices: list[Device], capacitors: list[Capacitor],
          source: Path) -> tuple[str, list[str]]:
    """The schematic's text with the sizes written in, and a note of each instance renamed, added or removed."""
    path = schematic.path
    kit = [instance for instance in schematic.instances if instance.is_kit]
    named = {capacitor.name: capacitor for capacitor in capacitors}
    owned: dict[str, list[Instance]] = {device.name: [] for device in devices}
    capacitor_instances: dict[str, Instance] = {}
    names = [instance.name for instance in kit]
    for name in names:
        if names.count(name) > 1:
            raise SchematicError(f"{path}: {names.count(name)} kit instances are named {name}")
    for instance in kit:
        if instance.name in named:
            capacitor_instances[instance.name] = instance
            continue
        device = _owner(instance.name, devices)
        if device is None:
            raise SchematicError(f"{path}: kit instance {instance.name or instance.symbol} has no device in {source}")
        owned[device.name].append(instance)
    missing = [device.name for device in devices if not owned[device.name]]
    missing += [name for name in named if name not in capacitor_instances]
    if missing:
        raise SchematicError(f"{path}: {', '.join(missing)} of {source} has no instance in the schematic")

    records = list(schematic.records)
    notes = []

    # capacitors
    for capacitor in capacitors:
        instance = capacitor_instances[capacitor.name]
        _check_model(instance, capacitor.model, path)
        properties = instance.properties
        for key, value in (("W", number_text(capacitor.w)), ("L", number_text(capacitor.l)),
                           ("MF", str(capacitor.multiplier))):
            properties = with_attribute(properties, key, value)
        records[instance.record] = _with_properties(records[instance.record], properties)

    # transistors, one kit instance per finger
    def sized_properties(device: Device, properties: str, name: str) -> str:
        for key, value in (("name", name), ("W", number_text(device.w_finger)), ("L", number_text(device.l)),
                           ("nf", "1"), ("mult", "1")):
            properties = with_attribute(properties, key, value)
        return properties

    present = {name: sorted(found, key=lambda instance: _order(instance.name)) for name, found in owned.items()}
    extra = []
    for device in devices:
        for instance in present[device.name]:
            _check_model(instance, device.model, path)
        for instance, name in zip(present[device.name], device.instances):
            records[instance.record] = _with_properties(records[instance.record],
                                                        sized_properties(device, instance.properties, name))
            if name != instance.name:
                notes.append(f"renamed {instance.name} to {name}")
        extra += present[device.name][len(device.instances):]

    # extra instances go with their labels, unless a label also sits on a pin that stays
    removed = set()
    if extra:
        staying = {pin for instance in schematic.instances if not instance.is_label and instance not in extra
                   for pin in schematic.symbols.pins(instance)}
        for instance in extra:
            removed.add(instance.record)
            for on_pin in schematic.labels_on(instance):
                removed.update(label.record for label in on_pin if (label.x, label.y) not in staying)
            notes.append(f"removed {instance.name}")

    # missing instances are copies of the first, each with its labels, in a free column right of the drawing
    added: dict[int, list[str]] = {}
    column = None
    labels = _label_names(schematic)
    for device in devices:
        missing = device.instances[len(present[device.name]):]
        if not missing:
            continue
        first, last = present[device.name][0], present[device.name][-1]
        on_pins = schematic.labels_on(first)
        if any(len(on_pin) != 1 for on_pin in on_pins):
            raise SchematicError(f"{path}: {first.name} is copied with its labels, so it needs exactly one "
                                 f"lab_pin on each pin")
        if column is None:
            column = (math.floor(schematic.right_edge() / PITCH) + 2) * PITCH
        clones = []
        for name in missing:
            shift = column - first.x
            clones.append(instance_record(first.symbol, column, first.y, first.rotation, first.flip,
                                          sized_properties(device, first.properties, name)))
            for (label,) in on_pins:
                clones.append(instance_record(label.symbol, label.x + shift, label.y, label.rotation, label.flip,
                                              with_attribute(label.properties, "name", next(labels))))
            column += PITCH
            notes.append(f"added {name}")
        after = max([last.record] + [label.record for on_pin in schematic.labels_on(last) for label in on_pin])
        added.setdefault(after, []).extend(clones)

    text = []
    for index, record in enumerate(records):
        if index not in removed:
            text.append(record)
        text += added.get(index, [])
    return "".join(text), notes


# the pair cells, whose netlists kotta-sizer writes from their own sizes files

def pair_differences(sizes: SizesFile, cell: str) -> list[str]:
    other_path = sizes.source.parent / f"{cell}.toml"
    try:
        other = read(other_path)
    except SizesError as error:
        return [f"{sizes.source}: cell {cell} has no schematic, and its own sizes file cannot be read ({error})"]

    def entries(file: SizesFile):
        found = {("device", item.name): replace(item, cell="") for item in file.devices if item.cell == cell}
        found |= {("capacitor", item.name): replace(item, cell="") for item in file.capacitors if item.cell == cell}
        found |= {("array", " ".join(item.devices)): replace(item, cell="") for item in file.arrays
                  if item.cell == cell}
        return found

    ours, theirs = entries(sizes), entries(other)
    differences = []
    for key in sorted(set(ours) | set(theirs)):
        kind, name = key
        if key not in theirs:
            differences.append(f"{sizes.source}: {kind} {name} of {cell} is not in {other_path}")
        elif key not in ours:
            differences.append(f"{sizes.source}: {kind} {name} of {other_path} is missing")
        elif ours[key] != theirs[key]:
            fields = [field for field in vars(ours[key]) if getattr(ours[key], field) != getattr(theirs[key], field)]
            differences.append(f"{sizes.source}: {kind} {name} of {cell} differs from {other_path} in "
                               f"{', '.join(fields)}")
    return differences


# writing the sizes into the schematics

def write(sizes: SizesFile, cells: Path) -> list[str]:
    symbols = Symbols(library(sizes.kit, cells))
    top = cells / sizes.cell / f"{sizes.cell}.sch"
    if not top.is_file():
        raise SchematicError(f"{top}: schematic of {sizes.cell} not found")
    drawn = own_cells(sizes.cell, cells, symbols)
    drawn += [cell for cell in sizes.cells() if cell not in drawn and (cells / cell / f"{cell}.sch").is_file()]

    differences = []
    for cell in dict.fromkeys(sizes.cells() + [array.cell for array in sizes.arrays]):
        if cell not in drawn:
            differences += pair_differences(sizes, cell)
    if differences:
        raise SchematicError("\n".join(differences))

    lines, texts = [], {}
    for cell in drawn:
        schematic = Schematic(cells / cell / f"{cell}.sch", symbols)
        devices = [device for device in sizes.devices if device.cell == cell]
        capacitors = [capacitor for capacitor in sizes.capacitors if capacitor.cell == cell]
        texts[schematic.path], notes = sized(schematic, devices, capacitors, sizes.source)
        changed = texts[schematic.path] != schematic.text
        lines.append(f"{schematic.path}: {'; '.join(notes) if notes else 'sized' if changed else 'unchanged'}")

    # every schematic is sized before any is written, so a failure leaves none half-done
    for path, text in texts.items():
        if text != path.read_text():
            path.write_text(text)
    return lines


# the netlist that make schematic exports

@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple[str, ...]
    model: str
    parameters: dict
    where: str


def exported(path: Path) -> dict[str, list[Element]]:
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SchematicError(f"{path}: exported netlist not found, run make schematic") from None

    logical = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+"):
            if not logical:
                raise SchematicError(f"{path}:{number}: a continuation line with nothing to continue")
            logical[-1] = (logical[-1][0], f"{logical[-1][1]} {line[1:]}")
        elif line.strip() and not line.startswith("*"):
            logical.append((number, line))

    found, current = {}, None
    for number, line in logical:
        where = f"{path}:{number}"
        try:
            words = shlex.split(line)
        except ValueError as error:
            raise SchematicError(f"{where}: cannot read {line!r} ({error})") from None
        keyword = words[0].lower()
        if keyword == ".subckt" and current is None and len(words) > 1:
            current = words[1]
            found[current] = []
        elif keyword == ".ends" and current is not None:
            current = None
        elif current is not None and keyword.startswith("x"):
            first = next((index for index, word in enumerate(words) if "=" in word), len(words))
            if first < 3 or not all("=" in word for word in words[first:]):
                raise SchematicError(f"{where}: cannot read the instance {line!r}")
            parameters = dict(word.split("=", 1) for word in words[first:])
            found[current].append(Element(words[0], tuple(words[1:first - 1]), words[first - 1],
                                          {key.lower(): value for key, value in parameters.items()}, where))
        else:
            raise SchematicError(f"{where}: cannot read {line!r}")
    if current is not None:
        raise SchematicError(f"{path}: subcircuit {current} has no .ends")
    return found


def _disagreements(element: Element, nodes: list[str], model: str, values: dict) -> list[str]:
    found = []
    if list(element.nodes) != nodes:
        found.append(f"nodes {' '.join(element.nodes)}, not {' '.join(nodes)}")
    if element.model != model:
        found.append(f"model {element.model}, not {model}")
    for key, wanted in values.items():
        text = element.parameters.get(key.lower())
        if text is None:
            found.append(f"no {key}")
            continue
        try:
            value = float(text)
        except ValueError:
            found.append(f"{key} = {text!r}, not a number")
            continue
        if not math.isclose(value, wanted, rel_tol=1e-9, abs_tol=1e-12):
            found.append(f"{key} = {text}, not {number_text(wanted)}")
    return found


def check_netlist(sizes: SizesFile, path: Path, cells: Path) -> tuple[list[str], list[str]]:
    found = exported(path)
    drawn = [cell for cell in sizes.cells() if (cells / cell / f"{cell}.sch").is_file()]
    lines, failures = [], []
    for cell in drawn + [cell for cell in found if cell not in drawn]:
        if cell not in found:
            failures.append(f"{path}: no subcircuit {cell}")
            continue
        elements: dict[str, Element] = {}
        for element in found[cell]:
            if element.name.upper() in elements:
                failures.append(f"{element.where}: {element.name} stands twice in {cell}")
            elements[element.name.upper()] = element

        expected = []
        for device in (device for device in sizes.devices if device.cell == cell):
            nodes = [device.nets[terminal] for terminal in ("d", "g", "s", "b")]
            values = {"W": device.w_finger, "L": device.l, "nf": 1, "mult": 1, "m": 1}
            expected += [(f"X{name}", device.name, nodes, device.model, values) for name in device.instances]
        for capacitor in (capacitor for capacitor in sizes.capacitors if capacitor.cell == cell):
            nodes = [capacitor.nets["top"], capacitor.nets["bot"]]
            values = {"W": capacitor.w, "L": capacitor.l, "MF": capacitor.multiplier, "m": capacitor.multiplier}
            expected.append((f"X{capacitor.name}", capacitor.name, nodes, capacitor.model, values))

        before = len(failures)
        for name, owner, nodes, model, values in expected:
            element = elements.get(name.upper())
            if element is None:
                failures.append(f"{path}: {cell} has no instance {name} of {owner}")
                continue
            for problem in _disagreements(element, nodes, model, values):
                failures.append(f"{element.where}: {element.name} of {owner} in {cell} has {problem}")
        wanted = {name.upper() for name, *_ in expected}
        for key, element in elements.items():
            if key not in wanted and element.model.startswith(KIT_PREFIX):
                failures.append(f"{element.where}: kit instance {element.name} in {cell} has no device in "
                                f"{sizes.source}")
        if len(failures) == before and expected:
            count = f"{len(expected)} kit instance{'s' if len(expected) > 1 else ''}"
            lines.append(f"{cell}: {count} agree{'' if len(expected) > 1 else 's'} with {sizes.source}")
    return lines, failures


def pattern_row(pattern: str) -> str:
    return PATTERN_ROWS + pattern.lower()


def pattern_reasons(pending_path: Path) -> dict[str, str]:
    """The kotta:pattern rows of the pending list, each with its reason."""
    try:
        rows = Path(pending_path).read_text().splitlines()
    except FileNotFoundError:
        raise SchematicError(f"{pending_path}: pending list not found") from None
    found = {}
    for row in rows:
        words = row.split(maxsplit=1)
        if words and not row.startswith("#") and words[0].startswith(PATTERN_ROWS):
            found[words[0]] = words[1] if len(words) > 1 else ""
    return found


def check_patterns(sizes: SizesFile, pending_path: Path) -> tuple[list[str], list[str]]:
    """Each unformable array must be named on its pattern's row, and a pattern's row must go once no
    array of that pattern is left unformable."""
    listed = pattern_reasons(pending_path)
    lines, failures = [], []
    unformed = {}
    for array, reason in unformable(sizes):
        key, row = array_key(array), pattern_row(array.pattern)
        unformed.setdefault(row, []).append(key)
        if row not in listed:
            failures.append(f"{key} cannot form its pattern ({reason}), and {row} is not listed")
        elif not re.search(rf"(?<![\w]){re.escape(key)}(?![\w])", listed[row]):
            failures.append(f"{key} cannot form its pattern ({reason}), and {row} does not name it")
        else:
            lines.append(f"{key} cannot form its pattern: {reason}, listed on {row}")
    known = {pattern_row(pattern) for pattern in PATTERNS}
    for row in sorted((set(listed) & known) - set(unformed)):
        failures.append(f"{row} is listed, but every array of {sizes.source} in that pattern forms it: "
                        f"remove the row")
    return lines, failures


def check(sizes: SizesFile, netlist_path: Path, pending_path: Path, cells: Path) -> tuple[list[str], list[str]]:
    lines, failures = check_netlist(sizes, netlist_path, cells)
    for cell in dict.fromkeys(sizes.cells() + [array.cell for array in sizes.arrays]):
        if not (cells / cell / f"{cell}.sch").is_file():
            differences = pair_differences(sizes, cell)
            failures += differences
            if not differences:
                lines.append(f"{cell}: agrees with {sizes.source.parent / f'{cell}.toml'}")
    pattern_lines, pattern_failures = check_patterns(sizes, pending_path)
    return lines + pattern_lines, failures + pattern_failures
