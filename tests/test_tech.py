import os
import re
from pathlib import Path

import pytest

from sunlay.tech import sky130

KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech"

# rule name in our table, then how the KLayout deck or the Magic file names it
KLAYOUT = {
    "difftap.1": "difftap.1_a", "difftap.3": "difftap.3", "poly.1a": "poly.1a",
    "poly.2": "poly.2", "npc.1": "npc.1", "npc.2": "npc.2", "licon.2": "licon.2",
    "licon.4": "licon.4", "li.1": "li.1", "li.3": "li.3", "ct.2": "ct.2",
    "m1.1": "m1.1", "m1.2": "m1.2", "nwell.1": "nwell.1", "nwell.2a": "nwell.2a",
    "nsdm.1": "nsdm.1", "nsdm.2": "nsdm.2", "psdm.1": "psdm.1", "psdm.2": "psdm.2",
    "urpm.1a": "urpm.1a", "urpm.2": "urpm.2", "m3.1": "m3.1", "m3.2": "m3.2",
    "via3.1": "via3.1_a", "via3.2": "via3.2", "via3.4": "via3.4", "m4.1": "m4.1",
    "m4.2": "m4.2", "m4.3": "m4.3", "capm.1": "capm.1", "capm.2a": "capm.2a",
    "capm.2b": "capm.2b", "capm.3": "capm.3", "capm.4": "capm.4", "capm.11": "capm.11",
    "via.1a": "via.1a_a", "via.2": "via.2", "via.4a": "via.4a", "via.5a": "via.5a",
    "m2.1": "m2.1", "m2.2": "m2.2", "m2.4": "m2.4", "m2.5": "m2.5", "via2.1a": "via2.1a_a",
    "via2.2": "via2.2", "via2.4": "via2.4", "via2.5": "via2.5", "m3.4": "m3.4",
    "nwell.6": "nwell.6",
}
MAGIC = {
    "difftap.2": "diff/tap.2", "difftap.8": "diff/tap.8", "difftap.9": "diff/tap.9",
    "difftap.10": "diff/tap.10", "difftap.11": "diff/tap.11", "poly.4": "poly.4",
    "poly.7": "poly.7", "poly.8": "poly.8", "licon.1": "licon.1", "licon.5a": "licon.5a",
    "licon.5c": "licon.5c", "licon.7": "licon.7", "licon.9": "licon.9 + psdm.5a",
    "licon.11": "licon.11", "licon.14": "licon.14", "li.5": "li.5", "li.6": "li.6",
    "ct.1": "mcon.1", "m1.4": "met1.4", "m1.5": "met1.5", "m1.6": "met1.6",
    "nsd.5a": "nsd.5a", "dnwell.2": "dnwell.2", "dnwell.3": "dnwell.3",
    "poly.9": "poly.9", "xpc.extend": "licon.1c + li.5", "nwell.7": "nwell.7",
    "m2.6": "met2.6", "m3.6": "met3.6",
}


def klayout_values():
    deck = KIT / "klayout" / "drc" / "sky130A_mr.drc"
    if not deck.is_file():
        pytest.fail(f"the kit's KLayout deck is missing: {deck}")
    values = {}
    for name, text in re.findall(r'output\("([^"]+)",\s*"[^"]*?:\s*([0-9.]+)um', deck.read_text()):
        values.setdefault(name, round(float(text) * 1000))
    return values


def magic_values():
    tech = KIT / "magic" / "sky130A.tech"
    if not tech.is_file():
        pytest.fail(f"the kit's Magic technology file is missing: {tech}")
    text = tech.read_text()
    drc = text[text.index("\ndrc\n"):]
    drc = drc[: drc.index("\nend\n")].replace("\\\n", " ")
    values = {}
    for line in drc.splitlines():
        found = re.search(r"\(([^()]+)\)\"\s*$", line)
        numbers = re.findall(r"\s(\d+)\s", line.split('"')[0] + " ")
        if found and numbers:
            values.setdefault(found.group(1), []).append(int(numbers[0]))
    return values


def test_rules_match_klayout_deck():
    deck = klayout_values()
    for ours, theirs in KLAYOUT.items():
        assert theirs in deck, theirs
        assert sky130.RULES[ours] == deck[theirs], ours


def test_rules_match_magic_tech():
    tech = magic_values()
    for ours, theirs in MAGIC.items():
        assert theirs in tech, theirs
        assert sky130.RULES[ours] in tech[theirs], (ours, tech[theirs])


def test_grid():
    assert sky130.to_nm(0.155) == 155
    with pytest.raises(ValueError, match="grid"):
        sky130.to_nm(0.1525)


def test_kit_name():
    sky130.check_kit("sky130")
    with pytest.raises(ValueError, match="nokit"):
        sky130.check_kit("nokit")


def test_poly_resistor_contact_matches_magic_tech():
    tech = magic_values()
    slot = sky130.RULES["licon.1b"] + 2 * sky130.RULES["li.5"]
    assert slot in tech["licon.1b + 2 * li.5"]
    # Magic asks for the contact's area at the slot's width
    assert sky130.RULES["licon.1c"] * slot in tech["licon.1c"]


def test_met4_area_matches_klayout_deck():
    deck = (KIT / "klayout" / "drc" / "sky130A_mr.drc").read_text()
    found = re.search(r'"m4.4a : min. m4 area : ([0-9.]+)um', deck)
    assert found and round(float(found.group(1)) * 1e6) == sky130.RULES["m4.4a"]


@pytest.mark.parametrize("rule, before", [
    ("urpm.enclosure", r"layer URPM\s+bloat-all uhrpoly xpc"),
    ("npc.poly_res", r"layer NPC xpc,xhrpoly,uhrpoly"),
    ("psdm.poly_res", r"grow\s+15\s+or\s+xhrpoly,uhrpoly,xpc"),
])
def test_poly_resistor_implants_grow_as_magic_writes_them(rule, before):
    text = (KIT / "magic" / "sky130A.tech").read_text()
    found = re.search(before + r"\s+(?:#[^\n]*\s+)?grow\s+(\d+)", text)
    assert found, rule
    assert int(found.group(1)) == sky130.RULES[rule]
