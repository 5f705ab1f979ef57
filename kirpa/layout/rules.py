"""Project rule table for SKY130 drawing"""

# Every spacing, width and enclosure that the layout code uses, in um.
# Both back ends read this table. Where Magic's full rule deck derives a
# tighter rule from two kit rules, the derived value stands here.

RULES = {
    # grid
    "grid": 0.005,

    # diffusion and taps
    "diff_width": 0.15,
    "diff_space": 0.27,
    "diff_past_gate": 0.25,
    "diff_enclose_contact": 0.04,
    "diff_enclose_contact_end": 0.06,
    "tap_enclose_contact_end": 0.12,
    "tap_to_diff": 0.27,

    # implants
    "implant_enclose_diff": 0.125,
    "implant_width": 0.38,
    "implant_space": 0.38,

    # wells
    "nwell_width": 0.84,
    "nwell_space": 1.27,
    "nwell_enclose_pdiff": 0.18,
    "nwell_enclose_ntap": 0.18,
    "nwell_to_ndiff": 0.34,
    "nwell_to_ptap": 0.13,

    # poly
    "poly_width": 0.15,
    "poly_space": 0.21,
    "poly_endcap": 0.13,
    "poly_to_diff": 0.075,

    # local contacts
    "licon": 0.17,
    "licon_space": 0.17,
    "licon_to_gate": 0.055,
    "poly_enclose_licon": 0.05,
    "poly_enclose_licon_end": 0.08,
    "npc_enclose_licon": 0.10,
    "npc_width": 0.27,
    "npc_space": 0.27,
    "npc_to_diff_licon": 0.09,
    "poly_licon_to_ndiff": 0.19,
    # licon.9 with psdm.5a, as Magic derives it
    "poly_licon_to_pdiff": 0.235,

    # li1
    "li_width": 0.17,
    "li_space": 0.17,
    "li_enclose_licon_end": 0.08,
    "li_area": 0.0561,

    # mcon and met1
    "mcon": 0.17,
    "mcon_space": 0.19,
    "m1_enclose_mcon": 0.03,
    "m1_enclose_mcon_end": 0.06,
    "m1_width": 0.14,
    "m1_space": 0.14,
    "m1_area": 0.083,

    # via and met2
    "via": 0.15,
    "via_space": 0.17,
    "m1_enclose_via": 0.055,
    "m1_enclose_via_end": 0.085,
    "m2_enclose_via": 0.055,
    "m2_enclose_via_end": 0.085,
    "m2_width": 0.14,
    "m2_space": 0.14,
    "m2_area": 0.0676,
}

# GDS layer and datatype of each drawn layer, as the kit numbers them
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "boundary": (235, 4),
}

# Label and pin purposes of the metals
LABELS = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
}
PINS = {
    "li1": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
}


def rule(name):
    """Return one rule value, failing on an unknown name."""
    if name not in RULES:
        raise KeyError(f"no rule named {name!r} in the project rule table")
    return RULES[name]


def snap(value):
    """Round a coordinate to the manufacturing grid."""
    grid = RULES["grid"]
    return round(round(value / grid) * grid, 4)
