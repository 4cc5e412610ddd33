"""A solver-neutral description of a model: integer variables with bounds, linear
constraints that may hold only under some literals, clauses and an objective.

The API follows the part of CP-SAT's that the model uses, so the model reads the
same whichever back end receives it.
"""

import time

from ortools.sat.python import cp_model


class DescriptionError(RuntimeError):
    pass


class Expr:
    """A linear expression: terms in the order they were written, and a constant."""

    __slots__ = ("terms", "constant")

    def __init__(self, terms=(), constant=0):
        self.terms = list(terms)
        self.constant = constant

    @staticmethod
    def of(value):
        if isinstance(value, Expr):
            return value
        if isinstance(value, Var):
            return Expr([(value, 1)])
        if isinstance(value, (int, bool)):
            return Expr([], int(value))
        raise DescriptionError(f"not a linear term: {value!r}")

    def __add__(self, other):
        other = Expr.of(other)
        return Expr(self.terms + other.terms, self.constant + other.constant)

    __radd__ = __add__

    def __neg__(self):
        return Expr([(v, -c) for v, c in self.terms], -self.constant)

    def __sub__(self, other):
        return self + (-Expr.of(other))

    def __rsub__(self, other):
        return Expr.of(other) + (-self)

    def __mul__(self, factor):
        if not isinstance(factor, int):
            raise DescriptionError("only a constant may multiply an expression")
        return Expr([(v, c * factor) for v, c in self.terms], self.constant * factor)

    __rmul__ = __mul__

    def relation(self, other, sense):
        return Relation(self - Expr.of(other), sense)

    def __le__(self, other):
        return self.relation(other, "<=")

    def __ge__(self, other):
        return self.relation(other, ">=")

    def __eq__(self, other):
        return self.relation(other, "==")

    __hash__ = None


class Var(Expr):
    """An integer variable; a Boolean is one with bounds 0 and 1."""

    __slots__ = ("index", "name", "low", "high")

    def __init__(self, index, name, low, high):
        self.index = index
        self.name = name
        self.low = low
        self.high = high
        Expr.__init__(self, [(self, 1)], 0)

    def Not(self):
        return Not(self)

    __hash__ = object.__hash__


class Not:
    """The negation of a Boolean variable, as an enforcement literal or a clause member."""

    __slots__ = ("var",)

    def __init__(self, var):
        self.var = var

    def Not(self):
        return self.var


class Relation:
    """expression SENSE 0"""

    __slots__ = ("expr", "sense")

    def __init__(self, expr, sense):
        self.expr = expr
        self.sense = sense


class Constraint:
    __slots__ = ("kind", "body", "enforce")

    def __init__(self, kind, body):
        self.kind = kind            # "linear", "or", "implies"
        self.body = body
        self.enforce = []

    def OnlyEnforceIf(self, literals):
        if not isinstance(literals, (list, tuple)):
            literals = [literals]
        self.enforce.extend(literals)
        return self


class Description:
    def __init__(self):
        self.variables = []
        self.constraints = []
        self.objective = None

    def NewIntVar(self, low, high, name):
        v = Var(len(self.variables), name, low, high)
        self.variables.append(v)
        return v

    def NewBoolVar(self, name):
        return self.NewIntVar(0, 1, name)

    def Add(self, relation):
        if isinstance(relation, bool):
            raise DescriptionError("a constraint between constants")
        if not isinstance(relation, Relation):
            raise DescriptionError(f"not a linear constraint: {relation!r}")
        constraint = Constraint("linear", relation)
        self.constraints.append(constraint)
        return constraint

    def AddBoolOr(self, literals):
        constraint = Constraint("or", list(literals))
        self.constraints.append(constraint)
        return constraint

    def AddImplication(self, first, second):
        constraint = Constraint("implies", (first, second))
        self.constraints.append(constraint)
        return constraint

    def Minimize(self, expression):
        self.objective = Expr.of(expression)


class Result:
    def __init__(self, status, values, work, wall, reason=""):
        self.status = status        # "optimal", "feasible", "infeasible", "unknown", "invalid"
        self.values = values        # variable index -> value
        self.work = work            # CP-SAT deterministic time or z3 rlimit used
        self.wall = wall
        self.reason = reason        # z3's word for an unknown result

    def value(self, expression):
        if isinstance(expression, int):
            return expression
        if isinstance(expression, Not):
            return 1 - self.values[expression.var.index]
        expression = Expr.of(expression)
        return sum(self.values[v.index] * c for v, c in expression.terms) + expression.constant


# cp-sat back end
CPSAT_STATUS = {cp_model.OPTIMAL: "optimal", cp_model.FEASIBLE: "feasible",
                cp_model.INFEASIBLE: "infeasible", cp_model.MODEL_INVALID: "invalid",
                cp_model.UNKNOWN: "unknown"}


def to_cpsat(description):
    model = cp_model.CpModel()
    mapped = []
    for v in description.variables:
        if (v.low, v.high) == (0, 1):
            mapped.append(model.NewBoolVar(v.name))
        else:
            mapped.append(model.NewIntVar(v.low, v.high, v.name))

    def literal(item):
        if isinstance(item, Not):
            return mapped[item.var.index].Not()
        if isinstance(item, Var):
            return mapped[item.index]
        if isinstance(item, int):
            return bool(item)
        raise DescriptionError(f"not a literal: {item!r}")

    def linear(expression):
        return sum(coefficient * mapped[v.index] for v, coefficient in expression.terms) + expression.constant

    for constraint in description.constraints:
        if constraint.kind == "linear":
            relation = constraint.body
            expression = linear(relation.expr)
            if relation.sense == "<=":
                made = model.Add(expression <= 0)
            elif relation.sense == ">=":
                made = model.Add(expression >= 0)
            else:
                made = model.Add(expression == 0)
        elif constraint.kind == "or":
            made = model.AddBoolOr([literal(item) for item in constraint.body])
        else:
            made = model.AddImplication(*(literal(item) for item in constraint.body))
        if constraint.enforce:
            made.OnlyEnforceIf([literal(item) for item in constraint.enforce])
    if description.objective is not None:
        model.Minimize(linear(description.objective))
    return model, mapped


def solve_cpsat(description, work_limit, seed):
    model, mapped = to_cpsat(description)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_deterministic_time = work_limit
    status = CPSAT_STATUS[solver.Solve(model)]
    values = {}
    if status in ("optimal", "feasible"):
        values = {index: solver.Value(v) for index, v in enumerate(mapped)}
    return Result(status, values, solver.deterministic_time, solver.wall_time)


# z3 back end
def solve_z3(description, rlimit):
    """Decide the description with z3 under a counted resource limit; the objective is ignored."""
    import z3

    start = time.monotonic()
    solver = z3.SolverFor("QF_LIA")
    solver.set("rlimit", int(rlimit))
    names = [z3.Int(f"v{v.index}") for v in description.variables]
    for v, name in zip(description.variables, names):
        solver.add(name >= v.low, name <= v.high)

    def literal(item):
        if isinstance(item, Not):
            return names[item.var.index] == 0
        if isinstance(item, Var):
            return names[item.index] == 1
        if isinstance(item, int):
            return z3.BoolVal(bool(item))
        raise DescriptionError(f"not a literal: {item!r}")

    def linear(expression):
        terms = [coefficient * names[v.index] for v, coefficient in expression.terms]
        return z3.Sum(terms) + expression.constant if terms else z3.IntVal(expression.constant)

    for constraint in description.constraints:
        if constraint.kind == "linear":
            relation = constraint.body
            expression = linear(relation.expr)
            body = {"<=": expression <= 0, ">=": expression >= 0, "==": expression == 0}[relation.sense]
        elif constraint.kind == "or":
            body = z3.Or([literal(item) for item in constraint.body])
        else:
            first, second = constraint.body
            body = z3.Implies(literal(first), literal(second))
        if constraint.enforce:
            body = z3.Implies(z3.And([literal(item) for item in constraint.enforce]), body)
        solver.add(body)

    before = resource_count(z3)
    answer = solver.check()
    status = "feasible" if answer == z3.sat else "infeasible" if answer == z3.unsat else "unknown"
    statistics = solver.statistics()
    if "rlimit count" not in statistics.keys():
        raise DescriptionError("z3 reported no resource count")
    used = statistics.get_key_value("rlimit count") - before
    values = {}
    if status == "feasible":
        found = solver.model()
        values = {v.index: found.eval(name, model_completion=True).as_long()
                  for v, name in zip(description.variables, names)}
    reason = solver.reason_unknown() if status == "unknown" else ""
    return Result(status, values, used, time.monotonic() - start, reason)


def resource_count(z3):
    """z3's resource counter, which runs on across solvers; an empty check reads it."""
    probe = z3.Solver()
    probe.check()
    statistics = probe.statistics()
    return statistics.get_key_value("rlimit count") if "rlimit count" in statistics.keys() else 0
