from dataclasses import dataclass, field

from mixvth.errors import BuildError


@dataclass
class Constraint:
    left: str
    right: str
    distance: int
    reason: str


@dataclass
class ConstraintGraph:
    """Difference constraints x[right] - x[left] >= distance, solved for the least positions."""

    origin: str = "origin"
    constraints: list = field(default_factory=list)
    variables: dict = field(default_factory=dict)

    def variable(self, name):
        self.variables.setdefault(name, len(self.variables))
        return name

    def at_least(self, left, right, distance, reason):
        self.variable(left)
        self.variable(right)
        self.constraints.append(Constraint(left, right, int(distance), reason))

    def fix(self, name, position, reason):
        self.at_least(self.origin, name, position, reason)
        self.at_least(name, self.origin, -position, reason)

    def solve(self):
        """Longest paths from the origin by Bellman-Ford, one pass per variable at most."""
        self.variable(self.origin)
        position = {name: None for name in self.variables}
        position[self.origin] = 0
        cause = {}
        for _ in range(len(self.variables)):
            changed = False
            for constraint in self.constraints:
                start = position[constraint.left]
                if start is None:
                    continue
                candidate = start + constraint.distance
                if position[constraint.right] is None or candidate > position[constraint.right]:
                    position[constraint.right] = candidate
                    cause[constraint.right] = constraint
                    changed = True
            if not changed:
                break
        else:
            raise BuildError("constraints are infeasible: " + "; ".join(self._cycle(cause)))

        unreached = sorted(name for name, value in position.items() if value is None)
        if unreached:
            raise BuildError("no constraint places " + ", ".join(unreached))
        return position

    def _cycle(self, cause):
        # Walk back along the last improving constraints until a variable repeats.
        for start in cause:
            seen = []
            name = start
            while name in cause and name not in seen:
                seen.append(name)
                name = cause[name].left
            if name in seen:
                loop = seen[seen.index(name):]
                return [f"{cause[item].reason}" for item in reversed(loop)]
        return ["a positive cycle"]
