import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*([A-Za-z_][\w\[\]]*|[01!'()&|^*+])")


class Expression:
    def __init__(self, text):
        self.text = text
        self.tokens = TOKEN.findall(text)
        if "".join(self.tokens) != re.sub(r"\s", "", text):
            raise ValueError("cannot read the expression %r" % text)
        self.names = sorted({token for token in self.tokens if re.match(r"[A-Za-z_]", token)})

    def __call__(self, levels):
        self.at, self.levels = 0, levels
        value = self._or()
        if self.at != len(self.tokens):
            raise ValueError("stray %r in %r" % (self.tokens[self.at], self.text))
        return value

    def _peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def _take(self):
        self.at += 1
        return self.tokens[self.at - 1]

    # liberty precedence: ! and ' bind first, then ^, then &, then |
    def _or(self):
        value = self._and()
        while self._peek() in ("|", "+"):
            self._take()
            value |= self._and()
        return value

    def _and(self):
        value = self._xor()
        while self._peek() in ("&", "*"):
            self._take()
            value &= self._xor()
        return value

    def _xor(self):
        value = self._unary()
        while self._peek() == "^":
            self._take()
            value ^= self._unary()
        return value

    def _unary(self):
        if self._peek() == "!":
            self._take()
            return 1 - self._unary()
        token = self._take()
        if token == "(":
            value = self._or()
            if self._take() != ")":
                raise ValueError("unbalanced brackets in %r" % self.text)
        elif token in ("0", "1"):
            value = int(token)
        else:
            value = self.levels[token]
        while self._peek() == "'":
            self._take()
            value = 1 - value
        return value


@dataclass(frozen=True)
class Case:
    """One input event and the output edge it makes, from one start vector."""

    output: str
    related: str
    start: tuple
    edge: int  # output level after: 0 or 1
    kind: str  # combinational, three_state_enable or three_state_disable


class Cell:
    def __init__(self, name, described, ports, area):
        self.name, self.ports, self.area = name, ports, area
        self.latch = described.get("latch")
        outputs = {pin: entry for pin, entry in described.items() if pin != "latch"}
        self.functions = {pin: Expression(entry["function"]) for pin, entry in outputs.items()}
        self.off = {pin: Expression(entry["three_state"]) for pin, entry in outputs.items() if "three_state" in entry}
        used = {name for expression in [*self.functions.values(), *self.off.values()] for name in expression.names}
        if self.latch:
            used |= {self.latch["enable"], self.latch["data_in"], *self.latch.get("complement", {})}
        self.inputs = [port for port in ports if port in used]
        self.outputs = list(outputs)
        self.supplies = [port for port in ports if port not in self.inputs + self.outputs]

    def vectors(self):
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    def level(self, output, vector):
        levels = dict(zip(self.inputs, vector))
        if output in self.off and self.off[output](levels):
            return "z"
        return self.functions[output](levels)

    def when(self, vector):
        return "&".join(pin if level else "!" + pin for pin, level in zip(self.inputs, vector))

    def cases(self):
        found = []
        for output, vector in itertools.product(self.outputs, self.vectors()):
            for related in self.inputs:
                after = tuple(1 - level if pin == related else level for pin, level in zip(self.inputs, vector))
                old, new = self.level(output, vector), self.level(output, after)
                if old == new:
                    continue
                kind = ("three_state_disable" if new == "z" else "three_state_enable" if old == "z" else "combinational")
                edge = 1 - old if new == "z" else new
                found.append(Case(output, related, vector, edge, kind))
        return found

    def sense(self, cases):
        if any(case.kind != "combinational" for case in cases):
            return "non_unate"
        same = {case.edge == 1 - case.start[self.inputs.index(case.related)] for case in cases}
        return "non_unate" if len(same) > 1 else "positive_unate" if same.pop() else "negative_unate"
