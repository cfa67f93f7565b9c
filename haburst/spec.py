"""What a cell description declares besides its layout, and what follows from it.

CellSpec: pins (direction, use; Liberty function and three_state on outputs), the kit
peer it is compared with, its targets, and what its damaged copies touch.  From the
function and three_state follow the timing arcs (with their unateness and the side
inputs that sensitise them) and the leakage states, so no step lists them by hand.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field

from haburst import tech


# --------------------------------------------------------------------------
# Liberty boolean expressions:  !x  x'  x&y  x*y  x y  x|y  x+y  x^y  ( )  0 1
# --------------------------------------------------------------------------
_TOK = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


def _tokens(expr: str) -> list[tuple[str, str]]:
    out = []
    for m in _TOK.finditer(expr.strip()):
        name, const, op = m.groups()
        if name:
            out.append(("id", name))
        elif const:
            out.append(("const", const))
        elif op and not op.isspace():
            out.append(("op", op))
    return out


class _Parser:
    """Recursive descent to a tuple tree: ('id', n) ('const', v) ('not', x) ('and'|'or'|'xor', a, b)."""

    def __init__(self, expr: str):
        self.expr, self.t, self.i = expr, _tokens(expr), 0

    def peek(self):
        return self.t[self.i] if self.i < len(self.t) else (None, None)

    def take(self):
        tok = self.peek()
        self.i += 1
        return tok

    def parse(self):
        node = self.orx()
        if self.i != len(self.t):
            raise ValueError(f"cannot parse Liberty expression {self.expr!r}")
        return node

    def orx(self):
        node = self.xorx()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            node = ("or", node, self.xorx())
        return node

    def xorx(self):
        node = self.andx()
        while self.peek() == ("op", "^"):
            self.take()
            node = ("xor", node, self.andx())
        return node

    def andx(self):
        node = self.unary()
        while True:
            k, v = self.peek()
            if (k, v) in (("op", "&"), ("op", "*")):
                self.take()
            elif not (k in ("id", "const") or (k, v) in (("op", "!"), ("op", "("))):
                return node
            node = ("and", node, self.unary())

    def unary(self):
        k, v = self.take()
        if (k, v) == ("op", "!"):
            node = ("not", self.unary())
        elif (k, v) == ("op", "("):
            node = self.orx()
            if self.take() != ("op", ")"):
                raise ValueError(f"unbalanced parentheses in {self.expr!r}")
        elif k in ("id", "const"):
            node = (k, v)
        else:
            raise ValueError(f"cannot parse Liberty expression {self.expr!r}")
        while self.peek() == ("op", "'"):
            self.take()
            node = ("not", node)
        return node


def parse(expr: str):
    return _Parser(expr).parse()


def evaluate(expr: str, env: dict[str, int]) -> int:
    def ev(n):
        k = n[0]
        if k == "id":
            return int(env[n[1]])
        if k == "const":
            return int(n[1])
        if k == "not":
            return 1 - ev(n[1])
        a, b = ev(n[1]), ev(n[2])
        return {"and": a & b, "or": a | b, "xor": a ^ b}[k]
    return ev(parse(expr))


def support(expr: str) -> list[str]:
    out: list[str] = []

    def walk(n):
        if n[0] == "id" and n[1] not in out:
            out.append(n[1])
        for c in n[1:]:
            if isinstance(c, tuple):
                walk(c)
    walk(parse(expr))
    return out


def to_verilog(expr: str) -> str:
    def v(n):
        k = n[0]
        if k == "id":
            return n[1]
        if k == "const":
            return f"1'b{n[1]}"
        if k == "not":
            return f"~{v(n[1])}"
        op = {"and": "&", "or": "|", "xor": "^"}[k]
        return f"({v(n[1])} {op} {v(n[2])})"
    return v(parse(expr))


# --------------------------------------------------------------------------
# the declaration
# --------------------------------------------------------------------------
@dataclass(frozen=True)
class PinSpec:
    name: str
    direction: str                   # input, output, inout
    use: str = "signal"              # signal, power, ground
    function: str | None = None      # Liberty function (outputs)
    three_state: str | None = None   # Liberty three_state (outputs): Hi-Z when true
    level: float | None = None       # a bias pin's level in volts (power: None = the
                                     # corner's VDD; ground: None = 0 V)

    def __post_init__(self):
        if self.direction not in ("input", "output", "inout"):
            raise ValueError(f"pin {self.name}: direction {self.direction!r}")
        if self.use not in ("signal", "power", "ground"):
            raise ValueError(f"pin {self.name}: use {self.use!r}")
        if (self.function or self.three_state) and self.direction != "output":
            raise ValueError(f"pin {self.name}: a function on a non-output")


@dataclass(frozen=True)
class KitPeer:
    """The kit cell a cell is compared with.  pins: our pin -> kit pin; a leading '!'
    marks a kit pin of the opposite sense (our EN = 1 is the kit's TE_B = 0)."""
    cell: str
    pins: dict[str, str]

    def kit_pin(self, ours: str) -> tuple[str, bool]:
        k = self.pins[ours]
        return (k[1:], True) if k.startswith("!") else (k, False)

    def kit_when(self, when: str) -> str:
        """Our `when` (A&EN&!Y form) in the kit's pin names and senses."""
        terms = []
        for t in when.split("&"):
            neg = t.startswith("!")
            name, inv = self.kit_pin(t.lstrip("!"))
            terms.append(("!" if neg != inv else "") + name)
        return "&".join(terms)


@dataclass(frozen=True)
class Arc:
    """One timing arc of an output: related pin, Liberty timing type and sense, and the
    side inputs held while the related pin moves."""
    out: str
    pin: str
    kind: str            # combinational, three_state_enable, three_state_disable
    sense: str           # positive_unate, negative_unate
    side: dict[str, int]  # the other inputs
    rise_up: bool        # the related pin rises for the output's rise (or enable / disable)

    @property
    def tag(self) -> str:
        short = {"combinational": "c", "three_state_enable": "en", "three_state_disable": "dis"}
        return f"{short[self.kind]}_{self.pin}_{self.out}".lower()


@dataclass(frozen=True)
class Switch:
    """A conducting path of a switch cell: devices in series between the terminal pins
    a and b, the i-th gated by gates[i].  NMOS conduct with their gate at 1, PMOS at 0.
    In the DC test b is the source side (0 V for NMOS, VDD for PMOS) and a sits |Vds|
    away from it.  w: the drawn width of each device (um), ng its fingers.  vds: the
    voltage an off switch holds in use (the bridge's Vs; None: the corner's VDD), at
    which its off current is measured and its free terminal sits in a leakage state."""
    name: str
    a: str
    b: str
    gates: tuple[str, ...]
    w: float
    ng: int = 1
    kind: str = "nmos"
    vds: float | None = None

    def held(self, vdd: float) -> float:
        return vdd if self.vds is None else self.vds

    def __post_init__(self):
        if self.kind not in ("nmos", "pmos"):
            raise ValueError(f"switch {self.name}: kind {self.kind!r}")

    def on(self, env: dict[str, int]) -> bool:
        want = 1 if self.kind == "nmos" else 0
        return all(env[g] == want for g in self.gates)


@dataclass(frozen=True)
class CellSpec:
    name: str
    pins: tuple[PinSpec, ...]
    peer: KitPeer | None = None
    targets: dict[str, float] = field(default_factory=dict)
    damage: dict = field(default_factory=dict)
    what: str = ""
    loads: tuple[float, ...] | None = None   # its tables' load index (pF), default tech's
    switches: tuple[Switch, ...] = ()        # a switch cell's conducting paths (no logic)
    em: dict[str, float] = field(default_factory=dict)   # net -> the current (mA) its
                                             # path in this cell carries (haburst.em)
    role: str = ""                           # the part of the mission it is (a role of
                                             # haburst.mission, e.g. "keeper"); "" none

    @property
    def is_switch(self) -> bool:
        """A switch cell: no logic output; a DC test instead of a truth table."""
        return bool(self.switches)

    def fixed_levels(self, vdd: float) -> dict[str, float]:
        """Every power and ground pin at its level (VDD, VSS and the bridge's biases)."""
        out = {}
        for p in self.pins:
            if p.use == "power":
                out[p.name] = vdd if p.level is None else p.level
            elif p.use == "ground":
                out[p.name] = 0.0 if p.level is None else p.level
        return out

    @property
    def terminals(self) -> list[str]:
        """The switch terminals that are neither inputs nor bias pins (OUTP, OUTN, ...)."""
        return [p.name for p in self.pins if p.direction == "inout" and p.use == "signal"]

    def terminal_levels(self, env: dict[str, int], vdd: float) -> dict[str, float]:
        """Every non-input pin's level in an input state (the leakage convention): a free
        terminal that an on switch joins to a bias pin takes that pin's level; one whose
        switches are all off sits where they hold their whole voltage in use (Switch.vds:
        OUTP at 0 V against Vs, at Vs against GR; a keeper's net at the far rail)."""
        fixed = self.fixed_levels(vdd)
        out = dict(fixed)
        for t in self.terminals:
            mine = [s for s in self.switches if t in (s.a, s.b)]
            if not mine:
                raise ValueError(f"{self.name}: terminal {t} on no switch")
            far = [s.b if s.a == t else s.a for s in mine]
            on = [f for s, f in zip(mine, far) if s.on(env)]
            if on:
                out[t] = fixed[on[0]]
                continue
            lv = set()
            for s, f in zip(mine, far):
                v, d = fixed[f], s.held(vdd)
                lv.add(round(v - d if v - d > -1e-9 else v + d, 9))
            if len(lv) != 1:
                raise ValueError(f"{self.name}: no single off level for terminal {t}")
            out[t] = lv.pop()
        return out

    def off_inputs(self, vdd: float) -> dict[str, float]:
        """Every input at the level that turns its switches off: 0 V for NMOS gates, VDD
        for PMOS ones."""
        out = {}
        for p in self.inputs:
            kinds = {s.kind for s in self.switches if p in s.gates}
            if len(kinds) != 1:
                raise ValueError(f"{self.name}: input {p} gates switches of kinds {kinds}")
            out[p] = vdd if kinds == {"pmos"} else 0.0
        return out

    def terminal_swing(self, t: str, vdd: float) -> tuple[float, float]:
        """(from, to) of a terminal's capacitance ramp: from its pin-deck level to the
        level at which its (off) switches hold their working voltage."""
        v0 = self.pin_deck_levels(vdd)[t]
        held = {s.held(vdd) for s in self.switches if t in (s.a, s.b)}
        if len(held) != 1:
            raise ValueError(f"{self.name}: terminal {t} on switches of voltages {held}")
        d = held.pop()
        return v0, (v0 - d if v0 - d > -1e-9 else v0 + d)

    def pin_deck_levels(self, vdd: float) -> dict[str, float]:
        """Every non-input pin in the input-capacitance deck: VDD and VSS at their rails,
        every other pin at the rail of the kind of switch it touches (0 V for NMOS, VDD
        for PMOS), so no switch carries DC current whatever its gates do; a bias pin on no
        switch at its own level."""
        out = {}
        for p in self.pins:
            if p.direction == "input":
                continue
            kinds = {s.kind for s in self.switches if p.name in (s.a, s.b)}
            if p.use in ("power", "ground") and (p.level is None or not kinds):
                # the rails; a bias pin that no switch touches (a strap through the
                # cell: Vs in the lower switches) at its own level
                out[p.name] = self.fixed_levels(vdd)[p.name]
            elif len(kinds) == 1:
                out[p.name] = vdd if kinds == {"pmos"} else 0.0
            else:
                raise ValueError(f"{self.name}: pin {p.name} on switches of kinds {kinds}")
        return out

    @property
    def load_index(self) -> tuple[float, ...]:
        return tuple(self.loads or tech.LOAD_INDEX)

    @property
    def mid_load(self) -> float:
        """The mid table point's load (index_2[3]), where figures are compared."""
        return self.load_index[3]

    def pin(self, name: str) -> PinSpec:
        for p in self.pins:
            if p.name == name:
                return p
        raise KeyError(f"{self.name}: no pin {name}")

    @property
    def inputs(self) -> list[str]:
        return [p.name for p in self.pins if p.direction == "input"]

    @property
    def outputs(self) -> list[PinSpec]:
        return [p for p in self.pins if p.direction == "output"]

    @property
    def signal_pins(self) -> list[str]:
        return [p.name for p in self.pins if p.use == "signal"]

    @property
    def port_order(self) -> list[str]:
        """Pins in the order of the CDL .SUBCKT line (declaration order)."""
        return [p.name for p in self.pins]

    def states(self):
        """Every assignment of the inputs, as dicts, in binary order (first input MSB)."""
        ins = self.inputs
        for bits in itertools.product((0, 1), repeat=len(ins)):
            yield dict(zip(ins, bits))

    def value(self, out: PinSpec, env: dict[str, int]) -> str:
        """'0', '1' or 'z' for the output in this input state."""
        if out.three_state and evaluate(out.three_state, env):
            return "z"
        return str(evaluate(out.function, env))

    def leakage_states(self) -> list[tuple[dict[str, int], dict[str, int]]]:
        """(inputs, output levels) of each leakage state: a released output is held at
        0 and at 1, so its level is part of the state (as the kit's einvn `when`)."""
        out = []
        for env in self.states():
            levels = [[(o.name, int(v))] if (v := self.value(o, env)) != "z"
                      else [(o.name, 0), (o.name, 1)] for o in self.outputs]
            for combo in itertools.product(*levels):
                out.append((env, dict(combo)))
        return out

    @staticmethod
    def when(env: dict[str, int], levels: dict[str, int] | None = None) -> str:
        return "&".join(("" if v else "!") + k for k, v in {**env, **(levels or {})}.items())

    def arcs(self) -> list[Arc]:
        """Every timing arc that the outputs' function and three_state imply."""
        out = []
        for o in self.outputs:
            for p in support(o.function):
                flips = []
                for env in self.states():
                    if env[p] or (o.three_state and (evaluate(o.three_state, env) or
                                                     evaluate(o.three_state, {**env, p: 1}))):
                        continue
                    lo, hi = evaluate(o.function, env), evaluate(o.function, {**env, p: 1})
                    if lo != hi:
                        flips.append((env, hi > lo))
                if not flips:
                    continue
                if len({up for _, up in flips}) != 1:
                    raise ValueError(f"{self.name}: {p}->{o.name} is not unate")
                env, up = flips[0]
                side = {k: v for k, v in env.items() if k != p}
                out.append(Arc(o.name, p, "combinational",
                               "positive_unate" if up else "negative_unate", side, up))
            if not o.three_state:
                continue
            for p in support(o.three_state):
                for env in self.states():
                    if env[p]:
                        continue
                    z0, z1 = evaluate(o.three_state, env), evaluate(o.three_state, {**env, p: 1})
                    if z0 == z1:
                        continue
                    # the other enable pins hold the arc; the function's inputs are set
                    # per output level (level_inputs)
                    side = {k: v for k, v in env.items()
                            if k != p and k in support(o.three_state)}
                    # z1 == 0: rising p enables the output
                    out.append(Arc(o.name, p, "three_state_enable",
                                   "positive_unate" if not z1 else "negative_unate", side, not z1))
                    out.append(Arc(o.name, p, "three_state_disable",
                                   "positive_unate" if z1 else "negative_unate", side, bool(z1)))
                    break
        return out

    def level_inputs(self, out: str, fixed: dict[str, int], level: int) -> dict[str, int]:
        """The first state agreeing with `fixed` in which output `out` drives `level`."""
        o = self.pin(out)
        for env in self.states():
            if all(env[k] == v for k, v in fixed.items()) and self.value(o, env) == str(level):
                return env
        raise ValueError(f"{self.name}: {out} never drives {level} with {fixed}")
