KIT = "sky130A"


class RuleError(LookupError):
    pass


# kit rules, each value in um, keyed by the kit's rule names

KIT_RULES = {
    # libs.tech/magic/sky130A.tech, drc section
    "nwell.1": (0.84, "nwell width"),
    "nwell.2a": (1.27, "nwell spacing"),
    "nwell.5": (0.4, "nwell enclosure of deep nwell, outside"),
    "diff/tap.1": (0.15, "diffusion and tap width"),
    "diff/tap.3": (0.27, "diffusion and tap spacing"),
    "diff/tap.8": (0.18, "nwell enclosure of p diffusion"),
    "diff/tap.9": (0.34, "n diffusion to nwell spacing"),
    "diff/tap.10": (0.18, "nwell enclosure of n tap"),
    "diff/tap.11": (0.13, "p tap to nwell spacing"),
    "poly.1a": (0.15, "poly width"),
    "poly.2": (0.21, "poly spacing"),
    "poly.7": (0.25, "diffusion beyond the gate"),
    "poly.8": (0.13, "poly beyond the gate"),
    "licon.1": (0.17, "contact width"),
    "licon.2": (0.17, "contact spacing"),
    "licon.5c": (0.06, "diffusion enclosure of contact, one direction"),
    "licon.8a": (0.08, "poly enclosure of poly contact, one direction"),
    "licon.11": (0.055, "diffusion contact to gate"),
    "li.1": (0.17, "local interconnect width"),
    "li.3": (0.17, "local interconnect spacing"),
    "met1.1": (0.14, "metal 1 width"),
    "met1.2": (0.14, "metal 1 spacing"),
    "met2.1": (0.14, "metal 2 width"),
    "met2.2": (0.14, "metal 2 spacing"),
    "met3.1": (0.3, "metal 3 width"),
    "met3.2": (0.3, "metal 3 spacing"),
    "capm.1": (1.0, "MIM capacitor width"),
    "capm.2a": (0.84, "MIM capacitor spacing"),
    "capm.3": (0.14, "metal 3 enclosure of MIM capacitor"),

    # the same file's cifoutput section, which grows each tap by this much into its implant
    "nsd.5b": (0.125, "nsdm enclosure of tap"),
    "psd.5b": (0.125, "psdm enclosure of tap"),

    # libs.tech/klayout/drc/sky130A_mr.drc, absent from Magic's deck
    "capm.2b": (1.2, "spacing of MIM bottom plates on metal 3"),
}

# what the kit's device generator draws (libs.tech/magic/sky130A.tcl, its ruleset and
# the pfet_01v8 draw), keyed by the generator's own names
GENERATOR_RULES = {
    "diff_extension": (0.29, "diffusion beyond the gate, contact included"),
    "gate_extension": (0.13, "poly beyond the gate at the far end"),
    "gate_to_diffcont": (0.145, "gate edge to the centre of its diffusion contact"),
    "gate_to_polycont": (0.275, "gate edge to the centre of the nfet poly contact"),
    "gate_to_polycont_pfet": (0.32, "gate edge to the centre of the pfet poly contact"),
    "contact_size": (0.17, "contact width"),
    "poly_surround": (0.08, "poly around the poly contact"),
    "stripe_width": (0.23, "metal 1 of a diffusion stripe or a gate pad"),
    "gate_pad_bottom": (0.05, "outer edge of the poly to the gate pad's metal 1"),
    "gate_pad_inset": (0.02, "gate pad's metal 1 inside each gate edge"),
    "gate_pad_least": (0.29, "shortest gate pad along L"),
    "pfet_well_side": (0.18, "pfet's own nwell beyond its diffusion along L and beyond its poly end"),
    "pfet_well_bottom": (0.015, "pfet's own nwell below its gate pad's poly"),
    "mim_plate_margin": (0.2, "bottom plate beyond the MIM capacitor on three sides"),
    "mim_contact_strip": (1.46, "bottom plate's contact strip beyond that margin on the fourth side"),
}

# the layout's own choices
LAYOUT_CHOICES = {
    "ring_width": (0.6, "tap ring width"),
    "ring_gap": (0.6, "outer units to the tap ring"),
    "unit_gap": (0.62, "diffusion gap between units along L"),
    "row_channel": (1.43, "gap between unit rows, holding the two gate tracks"),
    "track_half": (0.16, "half-width of a metal 2 track"),
    "track_reach": (1.1, "farthest drain track from the channel centre"),
    "track_inset": (0.3, "drain track inside the channel edge"),
    "shield_half": (0.15, "half-width of a metal 2 shield"),
    "link_half": (0.2, "half-width of a metal 3 link"),
    "link_offset": (0.35, "link beside the outer unit column"),
    "rail_width": (0.6, "VDD or VSS rail on a long edge of the slice"),
    "stub_half": (0.13, "half-width of a metal 1 stub from a stripe to its track"),
    "link_end": (0.35, "metal 3 link beyond its outermost via"),
    "ring_via_pad": (0.4, "metal 2 pad of a via stack on a tap ring"),
    "least_multi_finger_l": (0.5, "shortest L drawn with more than one finger to a unit"),
}


def _lookup(table: dict, name: str, kind: str) -> float:
    try:
        return table[name][0]
    except KeyError:
        known = ", ".join(table)
        raise RuleError(f"no {kind} named {name!r}; known are: {known}") from None


def kit(name: str) -> float:
    return _lookup(KIT_RULES, name, f"{KIT} rule")


def generator(name: str) -> float:
    return _lookup(GENERATOR_RULES, name, "device generator value")


def choice(name: str) -> float:
    return _lookup(LAYOUT_CHOICES, name, "layout choice")
