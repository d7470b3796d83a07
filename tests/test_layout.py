import re
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "layout/integrator1.tcl"

# OTA1's matched rows, as named in the script's order list
ROWS = ("input", "source", "cascode", "sinkcas", "mirror", "cmfb")
PARTNER = {"S": "s", "s": "S", "C": "c", "c": "C", "F": "f", "f": "F", "D": "D"}

# Centroids are in unit pitches. A device of n units can only be off by a multiple of 1/n
# of a pitch, at least 1/12 here (Cf), so 0.01 pitch separates every real offset from rounding.
TOLERANCE = 0.01


# PARSING
def block(text, name):
    found = re.search(r"^set " + name + r" \{\n(.*?)^\}", text, re.M | re.S)
    if not found:
        raise ValueError(f"no 'set {name} {{...}}' block in the script")
    return [line.strip() for line in found.group(1).splitlines() if line.strip()]


def read_orders(text):
    orders = {}
    for line in block(text, "ota1_orders"):
        found = re.fullmatch(r"(\w+)\s+\{([A-Z ]+)\}", line)
        if not found:
            raise ValueError(f"unreadable order line: {line!r}")
        orders[found.group(1)] = found.group(2).split()
    missing = [row for row in ROWS if row not in orders]
    if missing:
        raise ValueError(f"no order for {', '.join(missing)}")
    return orders


def read_pattern(text):
    rows = block(text, "pattern")
    if any(not re.fullmatch(r"[SsCcFfD]+", row) for row in rows) or len({len(row) for row in rows}) != 1:
        raise ValueError(f"unreadable capacitor pattern: {rows!r}")
    return rows


# CENTROIDS
def centroids(order):
    places = {}
    for index, unit in enumerate(order):
        places.setdefault(unit, []).append(index)
    return {unit: sum(where) / len(where) for unit, where in places.items()}


def order_faults(name, order):
    faults = []
    counts = {unit: order.count(unit) for unit in set(order)}
    if "A" not in counts or "B" not in counts or counts["A"] != counts["B"]:
        faults.append(f"{name}: A and B have {counts.get('A', 0)} and {counts.get('B', 0)} units")
    points = centroids(order)
    middle = (len(order) - 1) / 2
    for unit, point in sorted(points.items()):
        if abs(point - middle) > TOLERANCE:
            faults.append(f"{name}: {unit} has its centroid at unit {point + 1:g}, not {middle + 1:g}")
    return faults


def direction_faults(name, order):
    # single fingers in turn: even and odd places face opposite ways
    faults = []
    for unit in sorted(set(order)):
        even = sum(1 for index, other in enumerate(order) if other == unit and index % 2 == 0)
        odd = order.count(unit) - even
        if even != odd:
            faults.append(f"{name}: {unit} has {even} fingers one way and {odd} the other")
    return faults


def pattern_faults(rows):
    faults = []
    middle = ((len(rows) - 1) / 2, (len(rows[0]) - 1) / 2)
    places = {}
    for row, line in enumerate(rows):
        for column, kind in enumerate(line):
            places.setdefault(kind, []).append((row, column))
            turned = rows[len(rows) - 1 - row][len(line) - 1 - column]
            if turned != PARTNER[kind]:
                faults.append(f"unit {kind} at row {row + 1}, column {column + 1} turns onto {turned}")
    for kind, where in sorted(places.items()):
        if kind == "D":
            continue
        point = (sum(r for r, _ in where) / len(where), sum(c for _, c in where) / len(where))
        if max(abs(point[0] - middle[0]), abs(point[1] - middle[1])) > TOLERANCE:
            faults.append(f"{kind} has its centroid at row {point[0] + 1:g}, column {point[1] + 1:g}")
    for kind in "SCF":
        if len(places.get(kind, [])) != len(places.get(kind.lower(), [])):
            faults.append(f"{kind} and {kind.lower()} have unequal unit counts")
    return faults


# THE SCRIPT
def test_ota1_rows_are_common_centroid():
    orders = read_orders(SCRIPT.read_text())
    faults = [fault for name in ROWS for fault in order_faults(name, orders[name])]
    assert faults == []


def test_sink_mirrors_face_alike():
    assert direction_faults("mirror", read_orders(SCRIPT.read_text())["mirror"]) == []


def test_capacitor_array_is_common_centroid_and_turns_onto_itself():
    rows = read_pattern(SCRIPT.read_text())
    assert pattern_faults(rows) == []
    assert len(rows) == 5 and len(rows[0]) == 9


# KNOWN ANSWERS
def test_centroids_of_a_hand_made_order():
    assert centroids("A B B A".split()) == {"A": 1.5, "B": 1.5}
    assert centroids("A A B B".split()) == {"A": 0.5, "B": 2.5}
    assert order_faults("hand", "A B B A".split()) == []
    assert len(order_faults("hand", "A A B B".split())) == 2


def test_old_source_order_is_caught():
    old = "A B B A A C B B A A B".split()
    points = centroids(old)
    assert points["A"] + 1 == pytest.approx(5.8) and points["B"] + 1 == pytest.approx(6.2)
    assert len(order_faults("source", old)) == 2


def test_unequal_pair_is_caught():
    assert order_faults("hand", "A B A".split()) != []
    assert order_faults("hand", "A A".split()) != []


def test_mirror_directions_in_both_orders():
    assert direction_faults("mirror", "A B B A".split()) == []
    assert len(direction_faults("mirror", "A B A B".split())) == 2
    assert len(direction_faults("mirror", "B A B A".split())) == 2


def test_hand_made_array():
    # S at (-1, -1), (0, 1) and (1, 0) about the centre, and s where each turns to
    assert pattern_faults(["SsD", "sDS", "DSs"]) == []
    faults = pattern_faults(["SsS", "sDD", "DSs"])
    assert "S has its centroid at row 1.66667, column 2" in faults
    assert "unit S at row 1, column 3 turns onto D" in faults


def test_swapped_units_of_one_side_are_caught():
    rows = read_pattern(SCRIPT.read_text())
    # an S and an F of the positive side exchanged: still three S and twelve F, so LVS is clean
    grid = [list(row) for row in rows]
    s_place = next((r, c) for r, row in enumerate(grid) for c, kind in enumerate(row) if kind == "S")
    f_place = next((r, c) for r, row in enumerate(grid) for c, kind in enumerate(row)
                   if kind == "F" and r != s_place[0])
    grid[s_place[0]][s_place[1]], grid[f_place[0]][f_place[1]] = "F", "S"
    faults = pattern_faults(["".join(row) for row in grid])
    assert any("centroid" in fault for fault in faults) and any("turns onto" in fault for fault in faults)


def test_fault_patch_map_is_caught():
    # the planted layout fault: a C_CDS unit of the negative side typed as the positive side's
    rows = read_pattern(SCRIPT.read_text())
    broken = [rows[0], rows[1].replace("c", "C", 1), *rows[2:]]
    assert pattern_faults(broken) != []


# PARSER
@pytest.mark.parametrize("text", [
    "",
    "set ota1_orders {\n    input {A B B A}\n}\n",
    "set ota1_orders {\n    input A B B A\n" + "".join(f"    {row} {{A B}}\n" for row in ROWS[1:]) + "}\n",
    "set ota1_orders {\n" + "".join(f"    {row} {{A b}}\n" for row in ROWS) + "}\n",
    "set ota1_orders {\n" + "".join(f"    {row} {{A B}}\n" for row in ROWS),
])
def test_orders_refuse_a_missing_or_garbled_list(text):
    with pytest.raises(ValueError):
        read_orders(text)


@pytest.mark.parametrize("text", [
    "",
    "set pattern {\n    DFsfD\n    fFf\n}\n",
    "set pattern {\n    DFxfD\n}\n",
    "set pattern {\n}\n",
])
def test_pattern_refuses_a_missing_or_garbled_map(text):
    with pytest.raises(ValueError):
        read_pattern(text)
