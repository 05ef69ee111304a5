import pytest

from tubrel.layout import LayoutError, arrays
from tubrel.layout.arrays import Part


def part(name, drain, gate, source, width=1000, length=70, thick=False):
    return Part(name, drain, gate, source, width, length, thick)


def nets(islands):
    return [[(finger.device, finger.left, finger.gate, finger.right) for finger in island] for island in islands]


CHAIN = {
    "a": part("a", "sa", "sa", "tail"),
    "b": part("b", "sb", "sb", "tail"),
    "lo": part("lo", "bm", "sa", "tail"),
    "hi": part("hi", "vdd", "sb", "bm"),
}


def test_a_chain_shares_one_diffusion_and_ends_on_the_tail():
    tokens = "D a a lo hi hi lo b b D".split()
    islands = arrays.arrange(tokens, CHAIN, "vss", "tail")
    assert len(islands) == 1
    row = islands[0]
    assert [(finger.left, finger.right) for finger in row] == [
        ("tail", "tail"), ("tail", "sa"), ("sa", "tail"), ("tail", "bm"), ("bm", "vdd"),
        ("vdd", "bm"), ("bm", "tail"), ("tail", "sb"), ("sb", "tail"), ("tail", "tail"),
    ]
    assert row[0].dummy and row[0].gate == "tail" and row[-1].gate == "tail"


def test_the_pair_breaks_between_sources_and_keeps_its_dummies_on_the_bulk():
    pair = {"p": part("p", "da", "inp", "sa", thick=True), "n": part("n", "db", "inn", "sb", thick=True)}
    islands = arrays.arrange("D | p p n n n n p p | D".split(), pair, "vss")
    assert nets(islands) == [
        [("D", "vss", "vss", "vss")],
        [("p", "sa", "inp", "da"), ("p", "da", "inp", "sa")],
        [("n", "sb", "inn", "db"), ("n", "db", "inn", "sb"), ("n", "sb", "inn", "db"), ("n", "db", "inn", "sb")],
        [("p", "sa", "inp", "da"), ("p", "da", "inp", "sa")],
        [("D", "vss", "vss", "vss")],
    ]


def test_a_mirror_row_ends_on_its_rail_even_at_the_cost_of_a_break():
    mirror = {"a": part("a", "xn", "nd", "vss"), "b": part("b", "nc", "nd", "vss")}
    islands = arrays.arrange("D a b D".split(), mirror, "vss", "vss")
    assert nets(islands) == [
        [("D", "vss", "vss", "vss"), ("a", "vss", "nd", "xn")],
        [("b", "nc", "nd", "vss"), ("D", "vss", "vss", "vss")],
    ]
    # with no end net the row keeps one diffusion and its dummies land on the drains
    islands = arrays.arrange("D a b D".split(), mirror, "vss")
    assert len(islands) == 1 and islands[0][0].gate == "xn" and islands[0][-1].gate == "nc"


def test_fingers_of_unequal_width_never_share_diffusion():
    parts = {"a": part("a", "x", "g", "vss", width=1000), "b": part("b", "y", "g", "vss", width=2030)}
    islands = arrays.arrange("a b".split(), parts, "vss")
    assert len(islands) == 2


def test_an_unknown_device_and_an_empty_row_are_refused():
    with pytest.raises(LayoutError, match="names c, which the netlist does not hold"):
        arrays.arrange(["a", "c"], CHAIN, "vss")
    with pytest.raises(LayoutError, match="holds no device"):
        arrays.arrange(["D", "|", "D"], CHAIN, "vss")


def test_a_drawn_row_places_columns_at_the_finger_pitch():
    islands = arrays.arrange("D a a D".split(), CHAIN, "vss", "tail")
    row = arrays.draw([islands], "n")
    arrays.route(row)
    xs = [column.x for column in row.columns]
    assert [right - left for left, right in zip(xs, xs[1:])] == [arrays.pitch(70)] * 4
    assert [column.net for column in row.columns] == ["tail", "tail", "sa", "tail", "tail"]
    # the two dummies tie their gates to the outer columns, so only the two real gates reach tracks
    assert [gate.net for gate in row.gates] == ["sa", "sa"]
    assert set(row.tracks) == {("tail", "diffusion"), ("sa", "diffusion"), ("sa", "gate")}
