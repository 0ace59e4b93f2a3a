from itertools import combinations, product

import pytest

from helda.model import HeldaError
from helda.recognition.logic import MAX_NAMES, Expr

A, B, C = Expr.var("A"), Expr.var("B"), Expr.var("C")


def table_of(expr, names):
    rows = []
    for values in product((0, 1), repeat=len(names)):
        rows.append(expr.evaluate(dict(zip(names, values))))
    return rows


# parsing

@pytest.mark.parametrize(
    "text, expected",
    [
        ("!A", ~A),
        ("A'", ~A),
        ("A''", A),
        ("(A+B)'", ~(A | B)),
        ("A*B", A & B),
        ("A&B", A & B),
        ("A B", A & B),
        ("A !B", A & ~B),
        ("A+B", A | B),
        ("A|B", A | B),
        ("A^B", A ^ B),
        ("(A|B)&C", (A | B) & C),
        ("A|B&C", A | (B & C)),
        ("A&B^C", A & (B ^ C)),
        ("!A^B", (~A) ^ B),
        ("0", Expr.const(0)),
        ("1", Expr.const(1)),
        ("A & 1", A),
        ("  ( IQN ) ", Expr.var("IQN")),
        ("SE_1 & D_0", Expr.var("SE_1") & Expr.var("D_0")),
    ],
)
def test_parse_forms(text, expected):
    assert Expr.parse(text) == expected


@pytest.mark.parametrize("text", ["A &", "(A", "A)", "A $ B", "", "   ", "!", "A + + B", "2", "1A", "A ^", "()"])
def test_parse_garbled_fails(text):
    with pytest.raises(HeldaError):
        Expr.parse(text)


def test_parse_not_text_fails():
    with pytest.raises(HeldaError):
        Expr.parse(None)


# construction

def test_from_function_and_minterms():
    majority = Expr.from_function(["C", "A", "B"], lambda v: int(v["A"] + v["B"] + v["C"] >= 2))
    assert majority == (A & B) | (A & C) | (B & C)

    rows = [{"A": 1, "B": 0}, {"A": 0, "B": 1}]
    assert Expr.from_minterms(["A", "B"], rows) == A ^ B
    assert Expr.from_minterms(["A", "B"], []) == Expr.const(0)


@pytest.mark.parametrize(
    "rows",
    [
        [{"A": 1}],
        [{"A": 1, "B": 0, "C": 1}],
        [{"A": 2, "B": 0}],
        [{"A": "x", "B": 0}],
    ],
)
def test_from_minterms_garbled_fails(rows):
    with pytest.raises(HeldaError):
        Expr.from_minterms(["A", "B"], rows)


def test_bad_names_fail():
    for names in (["A", "A"], ["A-B"], ["1A"], [""]):
        with pytest.raises(HeldaError):
            Expr.from_function(names, lambda v: 0)
    with pytest.raises(HeldaError):
        Expr.var("A B")


def test_function_value_not_a_level_fails():
    with pytest.raises(HeldaError):
        Expr.from_function(["A"], lambda v: 2)
    with pytest.raises(HeldaError):
        Expr.from_function(["A"], lambda v: v["Z"])


def test_name_limit():
    at_limit = [f"N{i}" for i in range(MAX_NAMES)]
    expr = Expr.from_minterms(at_limit, [])
    assert expr.names == tuple(sorted(at_limit))
    with pytest.raises(HeldaError):
        Expr.from_minterms(at_limit + ["EXTRA"], [])


def test_immutable():
    with pytest.raises(AttributeError):
        A.table = 0


# equality

def test_equality_across_names_and_order():
    assert Expr.parse("A & B") == Expr.parse("B & A")
    assert Expr.parse("A & B") != Expr.parse("A & C")
    assert Expr.parse("A | B") != Expr.parse("A & B")
    assert Expr.from_function(["B", "A"], lambda v: v["A"] & v["B"]) == A & B


def test_equality_with_redundant_name():
    padded = Expr.parse("A | (B & !B)")
    assert padded.names == ("A", "B")
    assert padded.support() == ("A",)
    assert padded == A
    assert A == padded
    assert hash(padded) == hash(A)
    assert len({padded, A, Expr.parse("A & (C | !C)")}) == 1
    assert Expr.parse("B | !B") == Expr.const(1)
    assert Expr.parse("C & !C") == Expr.const(0)
    assert Expr.const(0) != Expr.const(1)


def test_equality_with_other_types():
    assert (A == "A") is False
    assert A != 1


# queries

def test_evaluate():
    expr = Expr.parse("A & !B")
    assert expr.evaluate({"A": 1, "B": 0}) == 1
    assert expr.evaluate({"A": 1, "B": 1, "Z": 0}) == 0
    assert expr.evaluate({"A": True, "B": False}) == 1


def test_evaluate_missing_or_bad_value_fails():
    with pytest.raises(HeldaError):
        Expr.parse("A & !B").evaluate({"A": 1})
    with pytest.raises(HeldaError):
        Expr.parse("A & !B").evaluate({"A": 1, "B": 2})


def test_restrict():
    expr = Expr.parse("(A & B) | (!A & C)")
    assert expr.restrict({"A": 1}) == B
    assert expr.restrict({"A": 0}) == C
    assert expr.restrict({"A": 1}).names == ("B", "C")
    assert expr.restrict({"Z": 1}) == expr
    assert expr.restrict({"A": 1, "B": 1, "C": 0}) == Expr.const(1)
    with pytest.raises(HeldaError):
        expr.restrict({"A": 5})


def test_support_and_operators():
    assert Expr.parse("(A & B) | (A & !B) | C").support() == ("A", "C")
    assert (A ^ A) == Expr.const(0)
    assert (A | ~A) == Expr.const(1)
    assert (A & B).names == ("A", "B")


# writing

def test_to_liberty_forms():
    assert Expr.const(0).to_liberty() == "0"
    assert Expr.const(1).to_liberty() == "1"
    assert (~A).to_liberty() == "!A"
    assert (B & ~A).to_liberty() == "!A & B"
    assert (A | ~B).to_liberty() == "A | !B"
    assert (A ^ B).to_liberty() == "(A & !B) | (!A & B)"
    assert str(Expr.parse("C | (B & A)")) == "(A & B) | C"


def test_to_liberty_minimal_known_cases():
    assert Expr.parse("A&B | A&!B").to_liberty() == "A"
    consensus = Expr.parse("A&B | !A&C | B&C")
    assert consensus.to_liberty() == "(A & B) | (!A & C)"


def test_to_liberty_independent_of_input_order():
    first = Expr.parse("!A&C | A&B")
    second = Expr.parse("B&A | C&!A")
    assert first.to_liberty() == second.to_liberty() == "(A & B) | (!A & C)"


def test_to_liberty_same_text_for_equal_exprs():
    left = Expr.parse("(A & B) | (A & !B & Z) | (A & !B & !Z)")
    assert left.to_liberty() == Expr.var("A").to_liberty() == "A"


def _cube_masks(names):
    """Every product of literals over names, as (literal count, minterm mask)."""
    cubes = []
    for choice in product((None, 0, 1), repeat=len(names)):
        mask = 0
        for row, values in enumerate(product((0, 1), repeat=len(names))):
            if all(c is None or c == v for c, v in zip(choice, values)):
                mask |= 1 << row
        cubes.append((sum(c is not None for c in choice), mask))
    return cubes


def _brute_force_cost(on_set, cubes):
    implicants = [cube for cube in cubes if cube[1] & ~on_set == 0]
    for size in range(1, len(implicants) + 1):
        literals = [
            sum(cube[0] for cube in chosen)
            for chosen in combinations(implicants, size)
            if _union(chosen) == on_set
        ]
        if literals:
            return size, min(literals)
    raise AssertionError("no cover")


def _union(cubes):
    mask = 0
    for cube in cubes:
        mask |= cube[1]
    return mask


def _written_cost(text):
    if text in ("0", "1"):
        return None
    products = text.split(" | ")
    return len(products), sum(len(p.strip("()").split(" & ")) for p in products)


def test_round_trip_and_minimal_all_three_name_functions():
    names = ("A", "B", "C")
    cubes = _cube_masks(names)
    texts = set()
    for on_set in range(256):
        rows = []
        for row, values in enumerate(product((0, 1), repeat=3)):
            if (on_set >> row) & 1:
                rows.append(dict(zip(names, values)))
        expr = Expr.from_minterms(names, rows)
        text = expr.to_liberty()
        texts.add(text)

        again = Expr.parse(text)
        assert again == expr, text
        assert table_of(again, names) == table_of(expr, names)

        if on_set not in (0, 255):
            assert _written_cost(text) == _brute_force_cost(on_set, cubes), text
    assert len(texts) == 256


def test_round_trip_five_names():
    names = ("A", "B", "C", "D", "E")
    expr = Expr.from_function(names, lambda v: (v["A"] ^ v["B"] ^ v["C"]) | (v["D"] & ~v["E"] & 1))
    assert Expr.parse(expr.to_liberty()) == expr
    parity = Expr.from_function(names, lambda v: sum(v.values()) % 2)
    assert len(parity.to_liberty().split(" | ")) == 16
    assert Expr.parse(parity.to_liberty()) == parity
