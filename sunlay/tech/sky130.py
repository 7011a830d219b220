"""SKY130 layers, grid and the design-rule values that the generators draw to."""

KIT = "sky130"
GRID = 5
DBU_UM = 0.001

# GDS layer and datatype
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "capm": (89, 44),
    "poly.res": (66, 13),
    "urpm": (79, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "boundary": (235, 4),
}

# Rule values in nm under the kit's names, read from the kit's Magic technology file
# (libs.tech/magic/sky130A.tech, drc section) and KLayout deck
# (libs.tech/klayout/drc/sky130A_mr.drc). tests/test_tech.py holds them to both files.
RULES = {
    # diffusion and tap
    "difftap.1": 150,  # diff or tap width
    "difftap.2": 420,  # transistor width
    "difftap.3": 270,  # diff or tap spacing
    "difftap.8": 180,  # nwell enclosure of p diffusion
    "difftap.9": 340,  # n diffusion to nwell
    "difftap.10": 180,  # nwell enclosure of n tap
    "difftap.11": 130,  # p tap to nwell
    # poly
    "poly.1a": 150,  # poly width, least gate length
    "poly.2": 210,  # poly spacing
    "poly.4": 75,  # poly to diffusion
    "poly.7": 250,  # diffusion beyond gate
    "poly.8": 130,  # poly beyond diffusion (end cap)
    # contacts to li1
    "licon.1": 170,  # licon size
    "licon.2": 170,  # licon spacing
    "licon.5a": 40,  # diffusion enclosure of licon
    "licon.5c": 60,  # diffusion enclosure of licon, one direction
    "licon.7": 120,  # tap enclosure of licon, one direction
    "licon.8": 50,  # poly enclosure of poly licon
    "licon.8a": 80,  # poly enclosure of poly licon, one direction
    "licon.9": 235,  # poly licon to p diffusion (with psdm.5a)
    "licon.11": 55,  # diffusion licon to gate
    "licon.14": 190,  # poly licon to diffusion
    "npc.1": 270,  # npc width
    "npc.2": 270,  # npc spacing
    "npc.enclosure": 100,  # npc grown around a poly licon, as Magic writes it
    "licon.4": 90,  # diffusion licon to npc
    # local interconnect
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,  # li enclosure of licon, one direction
    "li.6": 56100,  # li area (nm2)
    # mcon and metal 1
    "ct.1": 170,  # mcon size
    "ct.2": 190,  # mcon spacing
    "m1.1": 140,
    "m1.2": 140,
    "m1.4": 30,  # met1 enclosure of mcon
    "m1.5": 60,  # met1 enclosure of mcon, one direction
    "m1.6": 83000,  # met1 area (nm2)
    # implants
    "nsdm.1": 380,
    "nsdm.2": 380,
    "psdm.1": 380,
    "psdm.2": 380,
    "nsd.5a": 125,  # implant enclosure of diffusion
    # precision poly resistor
    "licon.1b": 190,  # poly resistor contact width
    "licon.1c": 2000,  # poly resistor contact length
    "xpc.extend": 2160,  # contacted head beyond the resistor body
    "poly.9": 480,  # poly resistor to diffusion and to unrelated poly
    "urpm.1a": 1270,
    "urpm.2": 840,
    "urpm.enclosure": 200,  # urpm grown around body and heads, as Magic writes it
    "npc.poly_res": 95,  # npc grown around body and heads, as Magic writes it
    "psdm.poly_res": 110,  # psdm grown around body and heads, as Magic writes it
    # via1, metal 2 and via2
    "via.1a": 150,  # via1 size
    "via.2": 170,  # via1 spacing
    "via.4a": 55,  # met1 enclosure of via1
    "via.5a": 85,  # met1 enclosure of via1, one direction
    "m2.1": 140,
    "m2.2": 140,
    "m2.4": 55,  # met2 enclosure of via1
    "m2.5": 85,  # met2 enclosure of via1, one direction
    "m2.6": 67600,  # met2 area (nm2)
    "via2.1a": 200,  # via2 size
    "via2.2": 200,  # via2 spacing
    "via2.4": 40,  # met2 enclosure of via2
    "via2.5": 85,  # met2 enclosure of via2, one direction
    "m3.4": 65,  # met3 enclosure of via2
    "m3.6": 240000,  # met3 area (nm2)
    # metal 3, metal 4 and the MIM capacitor
    "m3.1": 300,
    "m3.2": 300,
    "via3.1": 200,  # via3 size
    "via3.2": 200,
    "via3.4": 60,  # met3 enclosure of via3
    "m4.1": 300,
    "m4.2": 300,
    "m4.3": 65,  # met4 enclosure of via3
    "m4.4a": 240000,  # met4 area (nm2)
    "capm.1": 1000,
    "capm.2a": 840,
    "capm.2b": 1200,  # bottom plate to other met3
    "capm.3": 140,  # met3 enclosure of capm
    "capm.4": 140,  # capm enclosure of via3
    "capm.11": 500,  # capm to met3 that is not its bottom plate
    # wells
    "nwell.1": 840,
    "nwell.2a": 1270,
    "nwell.6": 1030,  # deep n-well enclosure of an n-well hole
    "nwell.7": 4500,  # deep n-well to an n-well that does not surround it
    "dnwell.2": 3000,
    "dnwell.3": 6300,
}

# drawable models, their type and SPICE name
DEVICES = {
    "nfet_01v8": {"type": "n", "spice": "sky130_fd_pr__nfet_01v8"},
    "pfet_01v8": {"type": "p", "spice": "sky130_fd_pr__pfet_01v8"},
}

# resistor models, their SPICE name and width in um
RESISTORS = {
    "res_xhigh_po_0p35": {"spice": "sky130_fd_pr__res_xhigh_po_0p35", "w": 0.35},
}

# MIM capacitor models and their SPICE name. The kit's model gives 2 fF per um2 of
# (w + 0.15 um) by (l + 0.15 um) at nominal (libs.tech/combined, models_capacitors.spice).
CAPACITORS = {
    "cap_mim_m3_1": {"spice": "sky130_fd_pr__cap_mim_m3_1", "ff_per_um2": 2.0, "dw": 0.15},
}


def rule(name):
    return RULES[name]


def to_nm(microns):
    """Microns to integer nanometres, refusing a value off the 5 nm grid."""
    nm = round(microns * 1000)
    if abs(nm - microns * 1000) > 1e-6 or nm % GRID:
        raise ValueError(f"grid: {microns} um is not on the {GRID} nm grid")
    return nm


def check_kit(kit):
    if kit != KIT:
        raise ValueError(f"kit: unknown kit {kit!r}, only {KIT!r} is supported")


def check_model(model):
    if model not in DEVICES:
        raise ValueError(f"device: unknown device {model!r}")
    return DEVICES[model]["type"]


def check_resistor(model):
    if model not in RESISTORS:
        raise ValueError(f"resistor: unknown model {model!r}")


def check_capacitor(model):
    if model not in CAPACITORS:
        raise ValueError(f"capacitor: unknown model {model!r}")


def check_length(microns, what="L"):
    """Gate length in nm, at least poly.1a."""
    length = to_nm(microns)
    if length < RULES["poly.1a"]:
        raise ValueError(f"poly.1a: {what} = {microns} um is under {RULES['poly.1a'] / 1000} um")
    return length


def check_fingers(width, nf):
    """Finger width in nm of a total width split into nf fingers, at least difftap.2."""
    if not isinstance(nf, int) or nf < 1:
        raise ValueError(f"fingers: nf = {nf!r}, at least one finger is needed")
    total = round(width * 1000)
    if total % nf or (total // nf) % GRID:
        raise ValueError(f"grid: W/nf = {width}/{nf} um is off the 5 nm grid")
    finger = total // nf
    if finger < RULES["difftap.2"]:
        raise ValueError(
            f"difftap.2: finger width W/nf = {finger / 1000} um is under "
            f"{RULES['difftap.2'] / 1000} um")
    return finger
