# -----------------------------------------------------------------------------
# logic.py
# Liberty pin functions and sensitising side states
# -----------------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass


class LogicError(RuntimeError):
    pass


SENSES = ("positive_unate", "negative_unate", "non_unate")

# -- Expression tree -----------------------------------------------------------


class Expression:
    def variables(self):
        return tuple(sorted(self._names()))


@dataclass(frozen=True)
class Constant(Expression):
    value: bool

    def evaluate(self, values):
        return self.value

    def _names(self):
        return set()


@dataclass(frozen=True)
class Variable(Expression):
    name: str

    def evaluate(self, values):
        if self.name not in values:
            raise LogicError(f"no value given for pin {self.name}")
        return bool(values[self.name])

    def _names(self):
        return {self.name}


@dataclass(frozen=True)
class Not(Expression):
    operand: Expression

    def evaluate(self, values):
        return not self.operand.evaluate(values)

    def _names(self):
        return self.operand._names()


@dataclass(frozen=True)
class Binary(Expression):
    left: Expression
    right: Expression

    def _names(self):
        return self.left._names() | self.right._names()


# Both sides are evaluated before they are combined, so that a missing pin is
# reported even where the other side already decides the result.
class And(Binary):
    def evaluate(self, values):
        left, right = self.left.evaluate(values), self.right.evaluate(values)
        return left and right


class Or(Binary):
    def evaluate(self, values):
        left, right = self.left.evaluate(values), self.right.evaluate(values)
        return left or right


class Xor(Binary):
    def evaluate(self, values):
        return self.left.evaluate(values) != self.right.evaluate(values)


# -- Parser --------------------------------------------------------------------

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(\d+)|(.))")
OR_OPERATORS = ("|", "+")
AND_OPERATORS = ("&", "*")


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = self._tokenise(text)
        self.position = 0

    def _tokenise(self, text):
        tokens = []
        for match in TOKEN.finditer(text.rstrip()):
            name, number, symbol = match.groups()
            if name:
                tokens.append(("name", name))
            elif number is not None:
                if number not in ("0", "1"):
                    self.fail(f"constant {number} is neither 0 nor 1")
                tokens.append(("constant", number))
            elif symbol in "!'&*|+^()":
                tokens.append(("symbol", symbol))
            else:
                self.fail(f"unknown character {symbol!r}")
        return tokens

    def fail(self, reason):
        raise LogicError(f"Liberty expression {self.text!r}: {reason}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def is_symbol(self, *symbols):
        kind, value = self.peek()
        return kind == "symbol" and value in symbols

    def starts_operand(self):
        kind, value = self.peek()
        return kind in ("name", "constant") or (kind == "symbol" and value in "!(")

    def parse(self):
        if not self.tokens:
            self.fail("empty")
        expression = self.or_level()
        if self.position < len(self.tokens):
            self.fail("unbalanced parenthesis")
        return expression

    def or_level(self):
        expression = self.and_level()
        while self.is_symbol(*OR_OPERATORS):
            self.take()
            expression = Or(expression, self.and_level())
        return expression

    # Juxtaposed operands (A B) are an AND as well.
    def and_level(self):
        expression = self.xor_level()
        while self.is_symbol(*AND_OPERATORS) or self.starts_operand():
            if self.is_symbol(*AND_OPERATORS):
                self.take()
            expression = And(expression, self.xor_level())
        return expression

    def xor_level(self):
        expression = self.unary()
        while self.is_symbol("^"):
            self.take()
            expression = Xor(expression, self.unary())
        return expression

    def unary(self):
        if self.is_symbol("!"):
            self.take()
            return Not(self.unary())
        expression = self.primary()
        while self.is_symbol("'"):
            self.take()
            expression = Not(expression)
        return expression

    def primary(self):
        kind, value = self.take()
        if kind == "name":
            return Variable(value)
        if kind == "constant":
            return Constant(value == "1")
        if (kind, value) == ("symbol", "("):
            expression = self.or_level()
            if not self.is_symbol(")"):
                self.fail("unbalanced parenthesis")
            self.take()
            return expression
        if kind is None:
            self.fail("operand missing at the end")
        self.fail(f"operand expected before {value!r}")


def parse(text):
    """Expression tree of a Liberty function or when string."""
    return _Parser(text).parse()


# -- Side states ---------------------------------------------------------------


@dataclass(frozen=True)
class SideState:
    levels: tuple
    sense: str


def side_states(function, related_pin, timing_sense, inputs):
    """Side-input levels under which the related pin switches the output, in binary count order."""
    inputs = tuple(inputs)
    if timing_sense not in SENSES:
        raise LogicError(f"timing sense {timing_sense!r} is not one of {', '.join(SENSES)}")
    if related_pin not in inputs:
        raise LogicError(f"related pin {related_pin} is not an input of ({', '.join(inputs)})")
    if len(set(inputs)) != len(inputs):
        raise LogicError(f"inputs ({', '.join(inputs)}) name a pin twice")
    expression = parse(function)
    strangers = [name for name in expression.variables() if name not in inputs]
    if strangers:
        raise LogicError(f"function {function!r} names {', '.join(strangers)}, not an input of "
                         f"({', '.join(inputs)})")

    others = [pin for pin in inputs if pin != related_pin]
    states = []
    for count in itertools.product((0, 1), repeat=len(others)):
        levels = tuple(zip(others, count))
        low = expression.evaluate({**dict(levels), related_pin: False})
        high = expression.evaluate({**dict(levels), related_pin: True})
        if low == high:
            continue
        sense = "positive_unate" if high else "negative_unate"
        if timing_sense in (sense, "non_unate"):
            states.append(SideState(levels, sense))

    if not states:
        raise LogicError(f"function {function!r}: no side state lets {related_pin} switch the output "
                         f"as {timing_sense}")
    return states


# -- When strings --------------------------------------------------------------


def when(state):
    """Liberty when string of a side state, pins in input order."""
    if not state.levels:
        raise LogicError("side state has no side inputs, so its arc takes no when")
    return "&".join(pin if level else f"!{pin}" for pin, level in state.levels)


def when_allows(when_text, state):
    return parse(when_text).evaluate(dict(state.levels))
