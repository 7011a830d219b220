"""Hand value of a MOS capacitor's gate capacitance at tt and 27 C, in strong inversion
with source, drain and body together.

The channel's part follows the kit's own BSIM4 cards, which use capMod 2, with the
parameters of the bin that holds each finger. The inversion charge sits a distance Tcen
into the silicon (the charge-thickness model), which puts eps_si / Tcen in series with
the oxide. Tcen, and so Coxeff, shrink as the gate voltage grows, and the surface
potential still rises by DeltaPhi in strong inversion, so

    C = W L [Coxeff (1 - dDeltaPhi/dVg) + (Vgsteff - DeltaPhi + Qb/Coxeff) dCoxeff/dVg]

plus the overlap (cgso + cf) at both edges of each finger. The equations are those of
the BSIM4 manual (chapter "Capacitance model", section on the charge-thickness model).
Left out: the short-channel and narrow-width roll-off of the threshold, which is why
the MOS capacitor refuses L under 0.5 um, and the subthreshold smoothing of Vgsteff
(under 1e-4 at the benches' 1.8 V).

The wiring's part is counted on the drawn cell with the coefficients of Magic's
extraction in the kit's tech file: the gate's poly over field by area and outline, its
li1 and met1 where no gate conductor lies under them, the side coupling on li1 and met1
to the body's shapes beside them, and the fringe between the gate's poly and the body's
li1 straps along it.
"""

import ast
import functools
import math
import operator
import os
import re
from pathlib import Path

import klayout.db as kdb

from sunlay.checks import rings
from sunlay.tech import sky130

MODELS = Path("sky130A/libs.tech/combined/continuous/models_fet.spice")

# At tt the kit's parameter files set these to their nominal values (oxide ratio 1,
# no poly or active shift); tests/test_gatecap.py reads them there.
TT = {"sw_func_tox_lv_ratio": 1.0, "sw_polycd": 0.0, "sw_activecd": 0.0}

KB_Q = 8.617087e-5  # V/K
EPS0 = 8.85418e-12
EPS_SI = 11.7 * EPS0
CELSIUS = 27.0
# BSIM4 defaults where a card is silent
DEFAULTS = {"ados": 1.0, "bdos": 1.0, "w0": 0.0, "k3": 80.0, "kt1": -0.11, "tnom": 27.0,
            "moin": 15.0, "voffcv": 0.0, "cf": None, "dlc": None, "dwc": None, "phin": 0.0,
            "epsrox": 3.9, "cgso": None, "binunit": 1.0}
BINNED = ("vth0", "k1", "k3", "kt1", "moin", "voffcv", "cf", "ndep", "phin")

# Magic's extraction coefficients in the kit's tech file (extract section), aF/um2 for
# area, aF/um for perimeter, fringe and side coupling; tests/test_gatecap.py holds them
# to the file.
POLY_AREA, POLY_PERIMETER = 106.13, 55.27
LI_AREA, LI_PERIMETER = 36.99, 40.70
LI_OVER_DIFF = 55.3
LI_SIDE, LI_SIDE_OFFSET = 25.5, 0.14
M1_AREA, M1_PERIMETER = 25.78, 40.57
M1_OVER_DIFF, M1_OVER_LI = 33.6, 114.20
M1_SIDE, M1_SIDE_OFFSET = 44.0, 0.25
LI_FRINGE_TO_POLY, POLY_FRINGE_TO_LI = 51.85, 25.14
# side coupling and fringe are counted between shapes this close, nm
REACH = 2000
# the body's li1 straps whose fringe reaches the gate's poly, nm
FRINGE_REACH = 600


class CardError(ValueError):
    """The kit's model cards cannot give the parameters asked for."""


def kit_root(root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise CardError("PDK_ROOT is not set, so the kit's model cards cannot be read")
    return Path(root)


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, names=TT):
    """A card's value: a number, or a braced sum or product of numbers and the names."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        tree = ast.parse(text, mode="eval").body
    except SyntaxError:
        raise CardError(f"value {text!r} is no expression") from None

    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise CardError(f"value {text!r} needs {node.id}, which is not known at tt")
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        raise CardError(f"value {text!r} is not understood")

    return walk(tree)


PAIR = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")


@functools.lru_cache(maxsize=None)
def cards(path):
    """Every BSIM4 card in the file: {family: [(bin number, {key: raw value})]}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise CardError(f"the kit's model cards are missing: {path}") from None
    found, current = {}, None
    for line in lines:
        if line.startswith(".model"):
            words = line.split()
            family, _, number = words[1].rpartition(".")
            current = None
            if family and number.isdigit():
                current = {"type": words[2].lower()}
                found.setdefault(family, []).append((int(number), current))
        elif line.startswith("+") and current is not None:
            current.update((k.lower(), v) for k, v in PAIR.findall(line[1:]))
        elif line.strip() and not line.startswith("*"):
            current = None
    return found


@functools.lru_cache(maxsize=None)
def family(path, model):
    """The card family that the kit's subcircuit of the model instantiates."""
    spice = sky130.DEVICES[model]["spice"]
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{spice}\s.*?^M{spice}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)",
                      text, re.M | re.S)
    if not match:
        raise CardError(f"no subcircuit {spice} with a device in {path}")
    return match.group(1)


def card(model, w, l, root=None):
    """The parameters at tt of the bin that holds a finger w by l um. Where two bins
    share a bound, ngspice takes the one defined later in the file, and so does this."""
    path = kit_root(root) / MODELS
    sky130.check_model(model)
    bins = cards(str(path)).get(family(str(path), model), [])
    if not bins:
        raise CardError(f"no cards for {model} in {path}")
    w_m, l_m = w * 1e-6, l * 1e-6
    chosen = None
    for number, raw in bins:
        bounds = [evaluate(raw[key]) for key in ("lmin", "lmax", "wmin", "wmax")]
        if (bounds[0] * (1 - 1e-9) <= l_m <= bounds[1] * (1 + 1e-9)
                and bounds[2] * (1 - 1e-9) <= w_m <= bounds[3] * (1 + 1e-9)):
            chosen = (number, raw)
    if chosen is None:
        raise CardError(f"no bin of {model} holds a finger {w} by {l} um")
    number, raw = chosen

    def value(key):
        if key in raw:
            return evaluate(raw[key])
        if key in DEFAULTS:
            return DEFAULTS[key]
        raise CardError(f"bin {number} of {model} has no {key}")

    result = {"bin": number, "type": 1 if raw["type"] == "nmos" else -1}
    for key in ("toxe", "toxm", "epsrox", "ados", "bdos", "w0", "tnom", "binunit", "ndep",
                "lint", "wint", "cgso", "dlc", "dwc", "cf", "vth0", "k1", "k3", "kt1", "moin",
                "voffcv", "phin"):
        result[key] = value(key)
    result["toxp"] = value("toxp") if "toxp" in raw else result["toxe"]
    result["vfb"] = value("vfb") if "vfb" in raw else None
    for name, default in (("dlc", "lint"), ("dwc", "wint")):
        if result[name] is None:
            result[name] = result[default]
    if result["cf"] is None:
        result["cf"] = (2 * result["epsrox"] * EPS0 / math.pi
                        * math.log(1 + 0.4e-6 / result["toxe"]))
    # binning: P = P0 + lP / Leff + wP / Weff + pP / (Leff Weff), in metres unless binunit 1
    scale = 1e-6 if result["binunit"] == 1 else 1.0
    leff, weff = l_m - 2 * result["lint"], w_m - 2 * result["wint"]
    for key in BINNED:
        extra = sum(evaluate(raw[prefix + key]) * factor for prefix, factor in
                    (("l", scale / leff), ("w", scale / weff), ("p", scale ** 2 / (leff * weff)))
                    if prefix + key in raw)
        result[key] = result[key] + extra
    result["weff"] = weff
    return result


def intrinsic(model, finger, l, nf, vgs=1.8, root=None):
    """Gate capacitance in F of nf fingers, finger by l um, at |Vgs| vgs with Vds = Vbs = 0,
    and the terms it is made of."""
    p = card(model, finger, l, root)
    temp = CELSIUS + 273.15
    tnom = p["tnom"] + 273.15
    vtm, vtm0 = KB_Q * temp, KB_Q * tnom
    eg0 = 1.16 - 7.02e-4 * tnom ** 2 / (tnom + 1108.0)
    ni = 1.45e10 * (tnom / 300.15) ** 1.5 * math.exp(21.5565981 - eg0 / (2 * vtm0))
    ndep = p["ndep"] if p["ndep"] < 1e20 else p["ndep"] * 1e-6  # cm^-3
    phi = vtm0 * math.log(ndep / ni) + p["phin"] + 0.4
    k1ox = p["k1"] * p["toxe"] / p["toxm"]
    # threshold at Vbs = Vds = 0: vth0 with the narrow-width k3 term and the temperature
    vth = (p["type"] * p["vth0"] + p["k3"] * p["toxe"] * phi / (p["weff"] + p["w0"])
           + p["kt1"] * (temp / tnom - 1))
    vgsteff = vgs - vth - p["voffcv"]
    if vgsteff <= 0.2:
        raise CardError(f"{model} at {vgs} V is not in strong inversion (Vgsteff {vgsteff:.3f} V)")

    # charge centroid (BSIM4 capMod 2): field term in MV/cm with toxp in 1e-8 m, and
    # 4 (vth0 - vfb - phi) = 4 k1 sqrt(phi) where the card leaves vfb to follow vth0
    if p["vfb"] is not None:
        raise CardError(f"bin {p['bin']} of {model} sets vfb, which this hand value does not "
                        f"take in")
    vtfbphi2 = max(4 * p["k1"] * math.sqrt(phi), 0.0)
    tox2 = 2.0e8 * p["toxp"]
    t0 = (vgsteff + vtfbphi2) / tox2
    power = p["bdos"] * 0.7
    t1 = 1 + t0 ** power
    tcen = p["ados"] * 1.9e-9 / t1
    dtcen = -tcen * (power * t0 ** power / t0) / tox2 / t1
    coxp = p["epsrox"] * EPS0 / p["toxp"]
    coxeff = EPS_SI * coxp / (EPS_SI + coxp * tcen)
    dcoxeff = -coxeff ** 2 * dtcen / EPS_SI

    # surface potential beyond phi in strong inversion
    denominator = p["moin"] * vtm * k1ox ** 2
    root_term = k1ox * math.sqrt(phi)
    delta_phi = vtm * math.log(1 + (2 * root_term + vgsteff) * vgsteff / denominator)
    d_delta_phi = (2 * vtm * (root_term + vgsteff)
                   / (denominator + (2 * root_term + vgsteff) * vgsteff))
    # depletion charge over Coxeff, with Vfbeff at vfbzb
    vfbzb = p["type"] * p["vth0"] - phi - p["k1"] * math.sqrt(phi)
    t3 = vgs - vfbzb - vgsteff
    bulk = k1ox * (math.sqrt(k1ox ** 2 / 4 + t3) - k1ox / 2)

    wcv = (finger * 1e-6 - 2 * p["dwc"]) * nf
    lcv = l * 1e-6 - 2 * p["dlc"]
    per_area = coxeff * (1 - d_delta_phi) + (vgsteff - delta_phi + bulk) * dcoxeff
    overlap = 2 * wcv * (p["cgso"] + p["cf"])
    return wcv * lcv * per_area + overlap, {
        "bin": p["bin"], "phi": phi, "vth": vth, "vgsteff": vgsteff, "tcen_nm": tcen * 1e9,
        "coxeff_over_coxp": coxeff / coxp, "d_delta_phi": d_delta_phi,
        "overlap": overlap}


def _facing(first, second, reach):
    """(length, distance) in um of each stretch where an edge of first faces one of
    second within reach nm."""
    for pair in first.separation_check(second, reach, kdb.Metrics.Projection).each():
        yield min(pair.first.length(), pair.second.length()) / 1000, pair.distance() / 1000


def _side(gate, body, value, offset, reach):
    return sum(value * length / (distance + offset)
               for length, distance in _facing(gate, body, reach))


def wiring(top):
    """Capacitance in F of the gate's poly, li1 and met1 to everything else, from the
    drawn cell (a sunlay Cell), and its terms in aF. The gate net is the poly, the li1 on
    its contacts and the met1 on that li1's mcons."""
    def layer(name):
        return rings.region(top.layout, top.cell, name)

    poly, diff, li, m1 = (layer(name) for name in ("poly", "diff", "li1", "met1"))
    licon, mcon = layer("licon1"), layer("mcon")
    if poly.is_empty():
        raise CardError("the cell has no poly, so it has no gate")
    gate_li = li.interacting(licon & poly)
    gate_m1 = m1.interacting(mcon & gate_li)
    body_li, body_m1 = li - gate_li, m1 - gate_m1
    area = lambda region: region.area() / 1e6
    length = lambda edges: edges.length() / 1000

    field_poly = poly - diff
    terms = {
        "poly area": area(field_poly) * POLY_AREA,
        "poly outline": length(field_poly.edges() & poly.edges()) * POLY_PERIMETER,
    }
    free_li = gate_li - poly
    terms["li1 area"] = (area(free_li - diff) * LI_AREA + area(free_li & diff) * LI_OVER_DIFF)
    terms["li1 outline"] = length(gate_li.edges().outside_part(poly)) * LI_PERIMETER
    free_m1 = gate_m1 - gate_li - poly
    terms["met1 area"] = (area(free_m1 & body_li) * M1_OVER_LI
                          + area((free_m1 - body_li) & diff) * M1_OVER_DIFF
                          + area(free_m1 - body_li - diff) * M1_AREA)
    terms["met1 outline"] = (length(gate_m1.edges().outside_part(gate_li + poly))
                             * M1_PERIMETER)
    terms["li1 side"] = _side(gate_li, body_li, LI_SIDE, LI_SIDE_OFFSET, REACH)
    terms["met1 side"] = _side(gate_m1, body_m1, M1_SIDE, M1_SIDE_OFFSET, REACH)
    beside = sum(length for length, _ in _facing(body_li, poly, FRINGE_REACH))
    terms["poly to body li1"] = beside * (LI_FRINGE_TO_POLY + POLY_FRINGE_TO_LI)
    return sum(terms.values()) * 1e-18, terms
