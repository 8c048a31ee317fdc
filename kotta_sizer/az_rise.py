"""Study deck of COL's kick at AZ's rise: the slice as drawn, three study variants of its auto-zero switches
driven by ideal sources, and the kick of an even draw of C1's charge over the whole phase by hand."""
import re
from dataclasses import dataclass, field
from pathlib import Path

from kotta_sizer import size, spice, testbench

BENCH = Path("benches") / "az_rise.sp"
CORNERS = ("tt", "ss_hot", "ff_cold")
# auto-zero takes the signal level of 0.6 V; vcm sets only the select gate's level
VCM = 0.6
PHASE_S = 1e-6
KICK_ROW = "kickback"

# G1's step back to its auto-zero level from each start of the deck
STARTS = {"both": ("both gates 0.7 V above", 0.7), "below": ("G1 0.49 V below", 0.49),
          "above": ("G1 0.49 V above", 0.49)}
VALUES = ("rcol_kohm",) + tuple(f"{kind}_{start}_mv" for start in STARTS for kind in ("kick", "left"))

SLICE_LINE = "{{slice}}"
DRAWN = "XDUT vdds vss col ramp az lrst vb out comparator_slice"
STUDIED = "XDUT vdds vss col ramp az lrst vb out azn azp azw azwb az_study"
# the auto-zero switches, each with the gate net it has in the slice and the one it takes in the study
SWITCHES = {"XMS1": ("AZ", "AZN"), "XMS2": ("AZ", "AZN"), "XMS1P": ("AZB", "AZP"), "XMS2P": ("AZB", "AZP")}
WEAK = ("XMW1 G1 AZW Y1 VSS sky130_fd_pr__nfet_01v8 L={weak_l} W=0.42 nf=1",
        "XMW2 G2 AZW Y2 VSS sky130_fd_pr__nfet_01v8 L={weak_l} W=0.42 nf=1",
        "XMW1P G1 AZWB Y1 VDD sky130_fd_pr__pfet_01v8 L={weak_l} W=0.42 nf=1",
        "XMW2P G2 AZWB Y2 VDD sky130_fd_pr__pfet_01v8 L={weak_l} W=0.42 nf=1")


class AzRiseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Variant:
    name: str
    words: str
    params: dict = field(default_factory=dict)
    studied: bool = True


VARIANTS = (
    Variant("drawn", "the slice as drawn", studied=False),
    Variant("ramped", "attempt 1: the switches' gates ramped over 0.9 us from AZ's rise", {"strong_ramp": "0.9u"}),
    Variant("weak_first", "attempt 2: weak transmission gates of 0.42/16 from AZ's rise, the switches 0.65 us later",
            {"weak_on": "1", "weak_l": "16", "strong_at": "0.65u"}),
    Variant("weak_ramped", "attempt 3: weak transmission gates of 0.42/4 ramped over 0.7 us, the switches at 0.85 us",
            {"weak_on": "1", "weak_l": "4", "weak_ramp": "0.7u", "strong_at": "0.85u"}),
)


def study_slice(netlist: str) -> str:
    """The slice's subcircuit as az_study: each auto-zero switch's gate on its own port, and weak transmission
    gates beside the switches on two ports more."""
    lines = netlist.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt comparator_slice "))
    except StopIteration:
        raise AzRiseError("the slice's netlist holds no subcircuit comparator_slice") from None
    try:
        end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    except StopIteration:
        raise AzRiseError("the subcircuit comparator_slice has no .ends") from None

    block = lines[start:end]
    block[0] = block[0].replace("comparator_slice", "az_study", 1) + " AZN AZP AZW AZWB"
    found = set()
    for index, line in enumerate(block):
        words = line.split()
        if words and words[0] in SWITCHES:
            gate, studied = SWITCHES[words[0]]
            if len(words) < 5 or words[2] != gate:
                raise AzRiseError(f"{words[0]} has its gate on {words[2] if len(words) > 2 else 'nothing'}, "
                                  f"not on {gate}")
            block[index] = re.sub(r"^(\S+\s+\S+\s+)\S+", rf"\g<1>{studied}", line)
            found.add(words[0])
    missing = sorted(set(SWITCHES) - found)
    if missing:
        raise AzRiseError(f"the slice has no auto-zero switch {', '.join(missing)}")
    return "\n".join(block + list(WEAK) + [".ends"]) + "\n"


def deck_text(text: str, variant: Variant, netlist: str) -> str:
    """The study deck with the variant's parameters and its slice in place of the slice line."""
    if SLICE_LINE not in text:
        raise AzRiseError(f"the study deck has no {SLICE_LINE} line for the slice")
    for name, value in variant.params.items():
        pattern = re.compile(rf"^\.param {name} = \S+$", re.MULTILINE)
        if not pattern.search(text):
            raise AzRiseError(f"the study deck has no .param {name} for {variant.name}")
        text = pattern.sub(f".param {name} = {value}", text)
    slice_lines = f"{STUDIED}\n{study_slice(netlist)}" if variant.studied else DRAWN
    return text.replace(SLICE_LINE, slice_lines)


def even_draw_mv(capacitor_f: float, step_v: float, column_kohm: float, phase_s: float = PHASE_S) -> float:
    """COL's move when C1's change of charge is drawn at an even rate through the whole phase."""
    return 1e3 * capacitor_f * step_v / phase_s * column_kohm * 1e3


def kick_limit(path: Path) -> float:
    try:
        return size.row_max(size.spec_rows(path), KICK_ROW, path)
    except size.SizeError as error:
        raise AzRiseError(str(error)) from None


def verdict(value: float, limit: float) -> str:
    return "meets" if value <= limit + testbench.ROUNDING else "misses"


def worst(results: dict[str, dict[str, float]], variant: str) -> tuple[float, str, str]:
    """The largest kick of a variant over the corners and starts, with where it stands."""
    found = [(results[f"{variant}_{corner}"][f"kick_{start}_mv"], corner, start)
             for corner in CORNERS for start in STARTS]
    return max(found, key=lambda entry: entry[0])


def study(work: Path, root: Path = Path(".")) -> list[str]:
    with testbench.raised_as(AzRiseError):
        text = testbench.bench_text(root / BENCH)
        capacitor = testbench.cds_f(root)
    limit = kick_limit(root / testbench.LIMITS)
    netlist_path = root / testbench.SLICE_NETLISTS[0]
    try:
        netlist = netlist_path.read_text()
    except FileNotFoundError:
        raise AzRiseError(f"no netlist at {netlist_path}: run make schematic") from None

    decks = []
    for variant in VARIANTS:
        body_text = deck_text(text, variant, netlist)
        for corner in CORNERS:
            with testbench.raised_as(AzRiseError):
                chosen = testbench.point(corner, VCM, None, root / testbench.LIMITS)
                body = testbench.body(body_text, chosen, root, testbench.COLUMN_NETLISTS)
            decks.append(spice.Deck(name=f"{variant.name}_{corner}", title=f"* az_rise {variant.name} at {corner}",
                                    section=chosen.section, body=body, values=VALUES, temp=chosen.temp))
    results = spice.run(decks, work, what="az-rise: the study deck of AZ's rise, nominal devices",
                        labels={f"{variant.name}_{corner}": f"{variant.name} at {corner}"
                                for variant in VARIANTS for corner in CORNERS})

    order = " / ".join(words for words, _ in STARTS.values())
    # the runner takes each corner's process section, whose passives are nominal
    lines = [f"COL's kick after AZ's rise (mV) from {order}, and G1's distance from its auto-zero level when AZ "
             f"falls (mV), at each corner's process with nominal passives"]
    for variant in VARIANTS:
        lines.append(variant.words)
        for corner in CORNERS:
            found = results[f"{variant.name}_{corner}"]
            kicks = " / ".join(f"{found[f'kick_{start}_mv']:.2f}" for start in STARTS)
            left = " / ".join(f"{found[f'left_{start}_mv']:.3f}" for start in STARTS)
            lines.append(f"  {corner}: kick {kicks}, G1 left {left}")
    lines.append(f"an even draw of C1 ({1e15 * capacitor:.1f} fF) times G1's step through the whole "
                 f"{1e6 * PHASE_S:g} us phase, by hand, with the column's resistance of the drawn run:")
    for corner in CORNERS:
        column = results[f"drawn_{corner}"]["rcol_kohm"]
        draws = " / ".join(f"{even_draw_mv(capacitor, step, column):.2f}" for _, step in STARTS.values())
        lines.append(f"  {corner}: {draws} mV, the column {column:.1f} kOhm")
    for variant in VARIANTS:
        value, corner, start = worst(results, variant.name)
        lines.append(f"{variant.name}: worst {value:.2f} mV at {corner} from {STARTS[start][0]}, {verdict(value, limit)} the "
                     f"{KICK_ROW} row's {limit:g} mV")
    return lines
