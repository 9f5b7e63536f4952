"""every ideal element in the schematics must be a labelled wire estimate

The specification allows ideal capacitors only as estimated wire loads; every other element of a
schematic is a kit device (an X instance of a sky130_fd_pr subcircuit or a project cell).
"""

import re
from pathlib import Path

SPICE = Path(__file__).resolve().parent.parent / "spice"


def ideal_elements(text):
    """(line number, name, is a wire estimate) of each element that is not an X instance.

    A capacitor is a wire estimate when its own comment says so, or when it stands in a block of
    capacitors under a '* wire estimates' or '* add wire estimates' comment line."""
    found = []
    in_block = False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            in_block = False
            continue
        if stripped.startswith("*"):
            in_block = re.fullmatch(r"\*\s*(add )?wire estimates", stripped, re.IGNORECASE) is not None
            continue
        if stripped.startswith((".", "+")):
            continue
        name = stripped.split()[0]
        if name[0] in "Xx":
            in_block = False
            continue
        labelled = "wire estimate" in line.partition(";")[2].lower()
        estimate = name[0] in "Cc" and (labelled or in_block)
        found.append((number, name, estimate))
    return found


def test_the_scan_tells_estimates_from_other_elements():
    text = ("* wire estimates\nCW1 A 0 10f\nCW2 B 0 10f\n\nCL1 C 0 20f ; stage load\n"
            "CW3 D 0 5f ; wire estimate\nXM1 D G 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\nR1 A B 1k\n"
            "* wire estimates\nV1 A 0 1\n")
    assert ideal_elements(text) == [(2, "CW1", True), (3, "CW2", True), (5, "CL1", False),
                                    (6, "CW3", True), (8, "R1", False), (10, "V1", False)]


def test_every_ideal_element_of_the_schematics_is_a_wire_estimate():
    schematics = sorted(SPICE.glob("*.spice"))
    assert schematics, f"no schematic in {SPICE}"
    listing, others = [], []
    for path in schematics:
        for number, name, estimate in ideal_elements(path.read_text()):
            where = f"{path.name}:{number} {name}"
            listing.append(f"{where} ({'wire estimate' if estimate else 'not a wire estimate'})")
            if not estimate:
                others.append(where)
    print("ideal elements in the schematics:\n" + "\n".join(listing))
    assert not others, "ideal elements that are not wire estimates: " + ", ".join(others)
