"""Benches of the latch bit"""

from dataclasses import dataclass

from ugmora.characterise.deck import Deck, echo, measure, number
from ugmora.characterise.grid import DELAY_THRESHOLD, KIT, SLEW_HIGH, SLEW_LOW, SLEWS, ramp_ns

CELL = "ugm_latbit_1"
PORTS = ("D", "GATE", "GATE_N", "Q", "VVSS", "VDD", "VSS")


@dataclass(frozen=True)
class Target:
    """A latch with the bit's seven ports: its subcircuit, the files that define it, and the storage
    node that equals Q with its complement, as seen from the instance X1."""
    name: str
    netlists: tuple
    node: str = "x1.s"
    node_n: str = "x1.sn"


def own(netlist):
    """The latch bit from its extracted netlist."""
    return Target(CELL, (netlist,))

# seconds; the edges that only set up a state
FAST = 0.05e-9
START = 0.3e-9
# search window of setup and hold, and its bisection steps
WINDOW = 3e-9
STEPS = 12
# Setup is the least lead of D whose D to Q delay is at most this share longer than with early
# data, as in the kit's tables (doc/latbit.rst). Early data settles this long before GATE moves.
PUSH_OUT = 0.27
EARLY = 1e-9
# reported constraints lie this far past the least passing offset
MARGIN = 2e-12
MARGIN_SHARE = 0.02
CONSTRAINT_STEP = 50e-12
# A fast output edge after a slow input ramp needs a short step of its own: 10 ps
# steps put a 20 ps slew 10% high.
DELAY_STEP = 2.5e-12
# constraint and capacitance benches load Q with the least table load
LEAST_LOAD = KIT.loads[0] * 1e-12
# Input capacitance is the charge up to the input's 50% point over half the swing, at the
# kit's middle slew, as the kit's tables have it (doc/latbit.rst)
CAPACITANCE_SLEW = SLEWS[3]
VVSS_SWING = 0.3


def settle(load):
    return 1e-9 + 30e3 * load


def _deck(corner, target, title):
    deck = Deck(title, corner, target.netlists)
    deck.add("VDD VDD 0 {vdd}", "VSS VSS 0 0", "VVSS VVSS 0 0",
             f"X1 D GATE GATE_N Q VVSS VDD VSS {target.name}")
    return deck


def _crossings(prefix, node, vdd, edge):
    """Measures of the delay threshold and the slew thresholds of one edge."""
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    first, last = (low, high) if edge == "rise" else (high, low)
    return [*measure("when", f"{prefix}_mid", f"v({node})={number(DELAY_THRESHOLD * vdd)} {edge}=1"),
            *measure("when", f"{prefix}_first", f"v({node})={number(first)} {edge}=1"),
            *measure("when", f"{prefix}_last", f"v({node})={number(last)} {edge}=1")]


def _edge_figures(key, edge, vdd, window, load, start_node, start_edge, start_count=1):
    """Delay, slew and internal energy of one Q edge within the window (start, end), timed from
    the start_count-th start_edge of start_node."""
    start, end = window
    threshold = number(DELAY_THRESHOLD * vdd)
    lines = [*measure("when", f"in_{edge}", f"v({start_node})={threshold} {start_edge}={start_count}"),
             *_crossings(f"q_{edge}", "q", vdd, edge),
             *measure("integ", f"charge_{edge}", f"i(vdd) from={number(start)} to={number(end)}"),
             *measure("find", f"leak_{edge}", f"i(vdd) at={number(end - 10e-12)}"),
             f"let delay_{edge} = q_{edge}_mid - in_{edge}",
             f"let slew_{edge} = q_{edge}_last - q_{edge}_first",
             f"let energy_{edge} = -{number(vdd)} * (charge_{edge} - leak_{edge} * {number(end - start)})"]

    # a rising Q takes its load's CV2 from VDD as well
    if edge == "rise":
        lines.append(f"let energy_{edge} = energy_{edge} - {number(load * vdd * vdd)}")
    return lines + [echo(f"{key}_delay_{edge}", f"delay_{edge}"),
                    echo(f"{key}_slew_{edge}", f"slew_{edge}"),
                    echo(f"{key}_energy_{edge}", f"energy_{edge}")]


def delay_keys(arc, grid=KIT):
    keys = []
    for i in range(len(grid.slews)):
        for j in range(len(grid.loads)):
            keys += [f"{arc}_{i}_{j}_{figure}_{edge}" for figure in ("delay", "slew", "energy")
                     for edge in ("rise", "fall")]
    return keys


def d_to_q(corner, target, grid=KIT):
    """D rises then falls while the latch is transparent."""
    deck = _deck(corner, target, f"{target.name} D to Q")
    deck.param(ramp=1e-10, t1=START, t2=1e-9, cload=1e-15)
    deck.add("VG GATE 0 {vdd}", "VGN GATE_N 0 0",
             "VD D 0 PWL(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)",
             "CL Q 0 {cload}")

    for i, slew in enumerate(grid.slews):
        for j, load in enumerate(grid.loads):
            ramp = ramp_ns(slew) * 1e-9
            load = load * 1e-12
            t1 = START
            t2 = t1 + ramp + settle(load)
            stop = t2 + ramp + settle(load)
            measures = (_edge_figures(f"dq_{i}_{j}", "rise", corner.vdd, (t1, t2), load, "d", "rise")
                        + _edge_figures(f"dq_{i}_{j}", "fall", corner.vdd, (t2, stop), load, "d", "fall"))
            deck.point({"ramp": ramp, "t1": t1, "t2": t2, "cload": load},
                       f"tran {number(DELAY_STEP)} {number(stop)}", measures)
    return deck, delay_keys("dq", grid)


def gate_to_q(corner, target, grid=KIT):
    """The latch opens onto a new D, once for each output edge. GATE_N mirrors GATE."""
    deck = _deck(corner, target, f"{target.name} GATE to Q")
    deck.param(ramp=1e-10, fast=FAST, ta=START, t1=1e-9, t2=2e-9, t3=3e-9, cload=1e-15)
    gate = ("0 {vdd} {ta} {vdd} {ta+fast} 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+fast} 0 "
            "{t3} 0 {t3+ramp} {vdd}")
    gate_n = ("0 0 {ta} 0 {ta+fast} {vdd} {t1} {vdd} {t1+ramp} 0 {t2} 0 {t2+fast} {vdd} "
              "{t3} {vdd} {t3+ramp} 0")
    deck.add(f"VG GATE 0 PWL({gate})", f"VGN GATE_N 0 PWL({gate_n})",
             "VD D 0 PWL(0 0 {ta+0.3n} 0 {ta+0.3n+fast} {vdd} {t2+0.3n} {vdd} {t2+0.3n+fast} 0)",
             "CL Q 0 {cload}")

    for i, slew in enumerate(grid.slews):
        for j, load in enumerate(grid.loads):
            ramp = ramp_ns(slew) * 1e-9
            load = load * 1e-12
            t1 = START + 0.7e-9
            t2 = t1 + ramp + settle(load)
            t3 = t2 + 0.7e-9
            stop = t3 + ramp + settle(load)
            measures = (_edge_figures(f"gq_{i}_{j}", "rise", corner.vdd, (t1, t2), load, "gate", "rise")
                        + _edge_figures(f"gq_{i}_{j}", "fall", corner.vdd, (t3, stop), load, "gate", "rise", 2))
            deck.point({"ramp": ramp, "t1": t1, "t2": t2, "t3": t3, "cload": load},
                       f"tran {number(DELAY_STEP)} {number(stop)}", measures)
    return deck, delay_keys("gq", grid)


def _step(ramp):
    return max(0.5e-12, min(10e-12, ramp / 50))


# setup and hold of D against the closing edge of GATE (GATE_N opening)
CONSTRAINTS = {
    # name: D's edge, the level Q must end at, D changes before (setup) or after (hold) the edge
    "setup_rise": ("rise", 1, "before"),
    "setup_fall": ("fall", 0, "before"),
    "hold_rise": ("rise", 0, "after"),
    "hold_fall": ("fall", 1, "after"),
}


def constraint_keys(name, grid=KIT):
    count = len(grid.constraint_slews)
    return [f"{name}_{i}_{j}" for i in range(count) for j in range(count)]


def constraint(corner, target, name, grid=KIT, push_out=PUSH_OUT):
    """Least setup or hold of D (first index: D's slew, second: GATE's) by bisection.

    Setup passes where Q takes the new level within PUSH_OUT of the D to Q delay that early data
    gives; hold passes where Q keeps the old level."""
    edge, final, side = CONSTRAINTS[name]
    vdd = corner.vdd
    old, new = (0, vdd) if edge == "rise" else (vdd, 0)
    deck = _deck(corner, target, f"{target.name} {name.replace('_', ' ')} of D")
    deck.param(rd=1e-10, rg=1e-10, tc=4e-9, offset=0.0, cload=LEAST_LOAD)
    deck.add("VG GATE 0 PWL(0 {vdd} {tc-rg/2} {vdd} {tc+rg/2} 0)",
             "VGN GATE_N 0 PWL(0 0 {tc-rg/2} 0 {tc+rg/2} {vdd})",
             f"VD D 0 PWL(0 {number(old)} {{tc+offset-rd/2}} {number(old)} "
             f"{{tc+offset+rd/2}} {number(new)})",
             "CL Q 0 {cload}")

    sign = -1 if side == "before" else 1
    for i, d_slew in enumerate(grid.constraint_slews):
        for j, gate_slew in enumerate(grid.constraint_slews):
            rd = ramp_ns(d_slew) * 1e-9
            rg = ramp_ns(gate_slew) * 1e-9
            # a setup search starts from early data, which settles before GATE starts to fall
            bounds = (-WINDOW, rd / 2 + rg / 2 + EARLY if side == "before" else WINDOW)
            tc = START + max(bounds[1], WINDOW) + rd / 2 + rg / 2
            stop = tc + WINDOW + rd / 2 + rg / 2 + 2e-9
            rule = (edge, tc, push_out) if side == "before" else None
            values = {"rd": rd, "rg": rg, "tc": tc, "cload": LEAST_LOAD}
            deck.control += _search(values, f"{name}_{i}_{j}", final, vdd, bounds, sign,
                                    f"tran {number(CONSTRAINT_STEP)} {number(stop)}", stop, push_out=rule)
    return deck, constraint_keys(name, grid)


def _search(values, key, final, vdd, bounds, sign, analysis, stop, push_out=None, low_may_pass=False):
    """Least value v between bounds for which the cell ends with Q at final; the deck's offset
    parameter is sign * v. The high bound must pass, and the low one fail unless low_may_pass, in
    which case a passing low bound is the answer.

    push_out = (Q's edge, closing time, share): a run also fails where Q crosses 50% more than the
    share later after D's 50% point than in the run at the high bound.

    Vectors live in the plot of one run, so the search state is kept in control variables."""
    test = "gt" if final else "lt"
    lines = [f"alterparam {name} = {number(value)}" for name, value in values.items()]

    def run(value, reference=False):
        lines = [f"let offset = {sign} * {value}",
                 "alterparam offset = $&offset",
                 "reset", analysis,
                 *measure("find", "qend", f"v(q) at={number(stop - 10e-12)}"),
                 f"let works = qend {test} {number(vdd / 2)}",
                 'set works = "$&works"']
        if push_out:
            edge, closing, share = push_out
            lines += ["if $works = 1",
                      *measure("when", "qcross", f"v(q)={number(DELAY_THRESHOLD * vdd)} {edge}=1"),
                      f"let delay = qcross - ({number(closing)} + offset)"]
            if reference:
                lines += ['set reference = "$&delay"']
            else:
                lines += [f"let works = delay le $reference * {number(1 + share)}", 'set works = "$&works"']
            lines += ["end"]
        return lines + ["destroy all"]

    low, high = bounds
    lines += [f"set low = {number(low)}", f"set high = {number(high)}", "set reference = 0"]
    lines += run("$high", reference=True) + ['set high_works = "$works"']
    lines += run("$low") + ['set low_works = "$works"', "set found = 0"]
    if low_may_pass:
        lines += ["if $low_works = 1", "set high = $low", "set found = 1", "end"]
    lines += ["if $low_works = 0 and $high_works = 1",
              f"repeat {STEPS}",
              "let middle = ($low + $high) / 2",
              'set middle = "$&middle"',
              *run("$middle"),
              "if $works = 1", "set high = $middle", "else", "set low = $middle", "end",
              "end",
              "set found = 1",
              "end",
              "if $found = 1",
              f'echo "ugm: {key} = $high"',
              "else",
              f'echo "ugm: {key}_unbracketed = 1"',
              "end"]
    return lines


def constraint_value(least):
    """Constraint written to the library: the least passing offset with a margin for step size."""
    return least + MARGIN + MARGIN_SHARE * abs(least)


# least pulse width of the enable: a high pulse on GATE (low on GATE_N) that writes a new level
PULSE_LEVELS = {"write_one": (0, 1), "write_zero": (1, 0)}
PULSE_WINDOW = 2e-9


def pulse_keys(grid=KIT):
    return [f"pulse_{level}_{i}" for level in PULSE_LEVELS for i in range(len(grid.constraint_slews))]


def pulse_width(corner, target, grid=KIT):
    """Least flat top of a full-swing enable pulse that writes D over the other stored level.

    The pulse ramps to the rail and back at its slew, so its 50% width is its ramp plus the flat
    top, and it is never narrower than the ramp (pulse_value)."""
    vdd = corner.vdd
    deck = _deck(corner, target, f"{target.name} enable pulse width")
    deck.param(ramp=1e-10, fast=FAST, ta=START, t0=1e-9, offset=1e-9, old=0, new=vdd, cload=LEAST_LOAD)
    deck.add("VG GATE 0 PWL(0 {vdd} {ta} {vdd} {ta+fast} 0 {t0} 0 {t0+ramp} {vdd} "
             "{t0+ramp+offset} {vdd} {t0+2*ramp+offset} 0)",
             "VGN GATE_N 0 PWL(0 0 {ta} 0 {ta+fast} {vdd} {t0} {vdd} {t0+ramp} 0 "
             "{t0+ramp+offset} 0 {t0+2*ramp+offset} {vdd})",
             "VD D 0 PWL(0 {old} {ta+0.3n} {old} {ta+0.3n+fast} {new} )",
             "CL Q 0 {cload}")

    for level, (old, new) in PULSE_LEVELS.items():
        for i, slew in enumerate(grid.constraint_slews):
            ramp = ramp_ns(slew) * 1e-9
            stop = 1e-9 + PULSE_WINDOW + 2 * ramp + 2e-9
            values = {"ramp": ramp, "old": old * vdd, "new": new * vdd}
            deck.control += _search(values, f"pulse_{level}_{i}", new, vdd, (0, PULSE_WINDOW), 1,
                                    f"tran {number(CONSTRAINT_STEP)} {number(stop)}", stop, low_may_pass=True)
    return deck, pulse_keys(grid)


def pulse_value(flat, slew_ns):
    """50% width in seconds of the full-swing pulse with this flat top."""
    return ramp_ns(slew_ns) * 1e-9 + flat


# input capacitance and the energy of input edges that leave Q as it is
def _window_charges(key, source, window, vdd, sign, to_middle):
    """Charge that the source delivers less its settled current, taken up to to_middle (the input's
    50% point) where that is given, else over the whole window; and VDD's energy over the window less
    its settled power."""
    start, end = window
    charge_end = to_middle if to_middle is not None else end
    return [*measure("integ", "charge", f"i({source}) from={number(start)} to={number(charge_end)}"),
            *measure("find", "rest", f"i({source}) at={number(end - 10e-12)}"),
            *measure("integ", "supply", f"i(vdd) from={number(start)} to={number(end)}"),
            *measure("find", "leak", f"i(vdd) at={number(end - 10e-12)}"),
            f"let pin_charge = {sign} * (charge - rest * {number(charge_end - start)})",
            f"let energy = -{number(vdd)} * (supply - leak * {number(end - start)})",
            echo(f"{key}_charge", "pin_charge"), echo(f"{key}_energy", "energy")]


def passive_slews(grid=KIT):
    """Slews of the input edge benches: the grid's, and the slew of the capacitance figures."""
    return tuple(grid.slews) + (() if CAPACITANCE_SLEW in grid.slews else (CAPACITANCE_SLEW,))


def passive_keys(grid=KIT):
    keys = []
    for stored in (0, 1):
        for i in range(len(passive_slews(grid))):
            for edge in ("rise", "fall"):
                keys += [f"d_closed_{stored}_{i}_{edge}_{figure}" for figure in ("charge", "energy")]
                keys += [f"gate_{stored}_{i}_{edge}_{figure}" for figure in ("charge", "energy")]
                keys.append(f"gate_n_{stored}_{i}_{edge}_charge")
    for stored in (0, 1):
        for edge in ("rise", "fall"):
            keys.append(f"d_open_{stored}_{edge}_charge")
            keys.append(f"vvss_{stored}_{edge}_charge")
    return keys


def passive(corner, target, grid=KIT):
    """Edges of D while the latch holds, of the enable pair while D equals Q, of D while transparent,
    and of VVSS while the latch holds."""
    vdd = corner.vdd
    deck = _deck(corner, target, f"{target.name} input edges")
    deck.param(ramp=1e-10, fast=FAST, ta=START, t1=1e-9, t2=2e-9, stored=0, closed=1, lift=0,
               move_d=1, move_gate=0)
    # the state is written while transparent; then D, the enable pair or VVSS moves
    deck.lines = [line for line in deck.lines if not line.startswith("VVSS ")]
    deck.add("VVSS VVSS 0 PWL(0 0 {t1} 0 {t1+0.1n} {lift} {t2} {lift} {t2+0.1n} 0)",
             "VG GATE 0 PWL(0 {vdd} {ta} {vdd} {ta+fast} {vdd*(1-closed)} "
             "{t1} {vdd*(1-closed)} {t1+ramp*move_gate} {vdd*(1-closed-move_gate)} "
             "{t2} {vdd*(1-closed-move_gate)} {t2+ramp*move_gate} {vdd*(1-closed)})",
             "VGN GATE_N 0 PWL(0 0 {ta} 0 {ta+fast} {vdd*closed} "
             "{t1} {vdd*closed} {t1+ramp*move_gate} {vdd*(closed+move_gate)} "
             "{t2} {vdd*(closed+move_gate)} {t2+ramp*move_gate} {vdd*closed})",
             "VD D 0 PWL(0 {stored} {ta+0.3n} {stored} {ta+0.3n+fast} {stored*(1-move_d)} "
             "{t1} {stored*(1-move_d)} {t1+ramp*move_d} {stored*(1-move_d)+vdd*move_d} "
             "{t2} {stored*(1-move_d)+vdd*move_d} {t2+ramp*move_d} {stored*(1-move_d)})")

    def point(values, ramp, sources, to_middle=True):
        """One run; sources lists (key, source, sign of the first window's charge). An input's
        charge is taken up to its 50% point, VVSS's over the whole window."""
        t1 = START + 0.7e-9
        t2 = t1 + ramp + 1e-9
        stop = t2 + ramp + 1e-9
        measures = []
        for key, source, first_sign in sources:
            first, second = ("rise", "fall") if first_sign < 0 else ("fall", "rise")
            measures += _window_charges(f"{key}_{first}", source, (t1, t2), vdd, first_sign,
                                        t1 + ramp / 2 if to_middle else None)
            measures += _window_charges(f"{key}_{second}", source, (t2, stop), vdd, -first_sign,
                                        t2 + ramp / 2 if to_middle else None)
        deck.point({"ramp": ramp, "t1": t1, "t2": t2, **values}, f"tran {number(_step(ramp))} {number(stop)}",
                   measures)

    for stored in (0, 1):
        level = stored * vdd
        for i, slew in enumerate(passive_slews(grid)):
            ramp = ramp_ns(slew) * 1e-9
            # D rises from 0 and falls back while the latch holds
            point({"stored": level, "closed": 1, "move_d": 1, "move_gate": 0, "lift": 0}, ramp,
                  [(f"d_closed_{stored}_{i}", "vd", -1)])
            # the latch closes (GATE falls, GATE_N rises) and opens again while D equals Q
            point({"stored": level, "closed": 0, "move_d": 0, "move_gate": 1, "lift": 0}, ramp,
                  [(f"gate_{stored}_{i}", "vg", 1), (f"gate_n_{stored}_{i}", "vgn", -1)])
        ramp = ramp_ns(CAPACITANCE_SLEW) * 1e-9
        point({"stored": level, "closed": 0, "move_d": 1, "move_gate": 0, "lift": 0}, ramp,
              [(f"d_open_{stored}", "vd", -1)])
        point({"stored": level, "closed": 1, "move_d": 0, "move_gate": 0, "lift": VVSS_SWING}, ramp,
              [(f"vvss_{stored}", "vvss", -1)], to_middle=False)
    return deck, passive_keys(grid)


# leakage states: D, GATE (GATE_N is its complement), Q
LEAKAGE_STATES = ((0, 1, 0), (1, 1, 1), (0, 0, 0), (0, 0, 1), (1, 0, 0), (1, 0, 1))


def leakage_key(state):
    return "leak_{}{}{}".format(*state)


def leakage(corner, target, grid=KIT):
    """Power of every source (supply and inputs) in each state at its operating point; a held Q is
    seeded with nodesets."""
    vdd = corner.vdd
    deck = _deck(corner, target, f"{target.name} leakage")
    deck.param(vd=0, vg=0, vs=0)
    deck.add("VG GATE 0 {vg}", "VGN GATE_N 0 {vdd-vg}", "VD D 0 {vd}",
             f".nodeset v({target.node})={{vs}} v({target.node_n})={{vdd-vs}} v(q)={{vs}}")
    keys = []
    for state in LEAKAGE_STATES:
        d, gate, q = state
        key = leakage_key(state)
        keys += [key, f"{key}_q"]
        deck.point({"vd": d * vdd, "vg": gate * vdd, "vs": q * vdd}, "op",
                   [f"let power = -({number(vdd)} * i(vdd) + {number(d * vdd)} * i(vd) + {number(gate * vdd)} * i(vg)"
                    f" + {number((1 - gate) * vdd)} * i(vgn))", echo(key, "power"), echo(f"{key}_q", "v(q)")])
    return deck, keys


BENCHES = {"d_to_q": d_to_q, "gate_to_q": gate_to_q, "passive": passive, "pulse_width": pulse_width,
           "leakage": leakage}


def bench(name, corner, target, grid=KIT):
    """The deck and figure keys of one bench by name."""
    if name in CONSTRAINTS:
        return constraint(corner, target, name, grid)
    return BENCHES[name](corner, target, grid)
