import pytest

from odlet import description
from odlet.description import Description


def chain(length, reach):
    """Integers each at least three above the one before, the last at most `reach`."""
    model = Description()
    values = [model.NewIntVar(0, 1000, f"x{i}") for i in range(length)]
    for first, second in zip(values, values[1:]):
        model.Add(second >= first + 3)
    model.Add(values[-1] <= reach)
    return model, values


@pytest.mark.parametrize("reach", [86, 87])
def test_backends_agree_on_a_chain(reach):
    # 29 steps of 3 need 87 at the end, so 87 is just feasible and 86 just not
    expected = "feasible" if reach >= 87 else "infeasible"
    model, _ = chain(30, reach)
    cpsat = description.solve_cpsat(model, 5.0, 1).status
    z3 = description.solve_z3(model, 10_000_000).status
    assert z3 == expected
    assert cpsat in (("optimal", "feasible") if expected == "feasible" else ("infeasible",))


def test_enforcement_and_clauses():
    model = Description()
    x = model.NewIntVar(0, 10, "x")
    on = model.NewBoolVar("on")
    off = model.NewBoolVar("off")
    model.Add(x >= 7).OnlyEnforceIf(on)
    model.Add(x <= 3).OnlyEnforceIf(on.Not())
    model.AddBoolOr([on, off])
    model.AddImplication(off, on)
    model.Add(x <= 8)
    for result in (description.solve_cpsat(model, 5.0, 1), description.solve_z3(model, 10_000_000)):
        assert result.status in ("optimal", "feasible")
        assert result.value(on) == 1 and 7 <= result.value(x) <= 8
        assert result.value(on.Not()) == 0


def test_objective_reaches_cpsat_only():
    model, values = chain(5, 100)
    model.Minimize(values[-1] - values[0])
    result = description.solve_cpsat(model, 5.0, 1)
    assert result.status == "optimal" and result.value(values[-1] - values[0]) == 12


def test_z3_hit_rlimit_is_unknown():
    model, _ = chain(60, 176)
    result = description.solve_z3(model, 10)
    assert result.status == "unknown"


def test_refuses_what_is_not_linear():
    model = Description()
    x = model.NewIntVar(0, 10, "x")
    with pytest.raises(description.DescriptionError):
        model.Add(3 <= 4)
    with pytest.raises(description.DescriptionError):
        x * x
