"""Settled states of a section, by two operating points"""

from dataclasses import dataclass

from ugmora.bench import BenchError
from ugmora.bench.section import SECTION_SOURCES, STORE, STORE_N
from ugmora.bench.spice import read_raw, run


@dataclass
class State:
    """One settled operating point of a section that stores one value."""
    mode: str
    stored: int
    vdd: float
    voltages: dict
    currents: dict
    instances: tuple

    def voltage(self, node):
        try:
            return self.voltages[node.lower()]
        except KeyError:
            raise BenchError(f"{self.mode}, stored {self.stored}: the solution has no node {node}") from None

    @property
    def vvss(self):
        return self.voltage("vvss")

    @property
    def split(self):
        """Least difference S - SN over the instances, signed so that it is positive where the
        stored value is kept."""
        sign = 1 if self.stored else -1
        return min(sign * (self.voltage(f"{name}.{STORE}") - self.voltage(f"{name}.{STORE_N}"))
                   for name in self.instances)

    @property
    def margin(self):
        """Half of VDD - VVSS, the least split of a state that keeps its data."""
        return (self.vdd - self.vvss) / 2

    @property
    def kept(self):
        return self.split >= self.margin

    @property
    def leakage(self):
        """Power that every section source delivers, over VDD (A)."""
        power = 0.0
        for source, node in SECTION_SOURCES.items():
            if source not in self.currents:
                continue
            power -= self.voltage(node) * self.currents[source]
        return power / self.vdd

    def require_kept(self):
        if not self.kept:
            where = f"{self.mode} mode, stored {self.stored}"
            raise BenchError(f"{where}: undecided, the storage nodes end {self.split * 1e3:.3f} mV apart in the "
                             f"stored sense, less than half of VDD - VVSS ({self.margin * 1e3:.1f} mV, "
                             f"VVSS {self.vvss * 1e3:.1f} mV)")
        return self


def _solution(raw):
    voltages, currents = {}, {}
    for name, value in raw.items():
        if name.startswith("v(") and "#" not in name:
            voltages[name[2:-1]] = value
        elif name.startswith("i("):
            currents[name[2:-1]] = value
    return voltages, currents


def settle(setup, section, mode, levels, stored):
    """Operating point with the node that stores 1 held at VDD, then without it, seeded with the
    first solution's every node."""
    if stored not in (0, 1):
        raise BenchError(f"a stored value is 0 or 1, not {stored}")
    body = [f'.include "{setup.netlist}"', *section.definitions()]
    control = ["op", "set filetype=ascii", "write op.raw all"]

    held = STORE if stored else STORE_N
    first = f"{mode}_{stored}_held"
    run(setup, first, body + section.lines(levels, hold=held), control)
    voltages, _ = _solution(read_raw(setup.folder / first / "op.raw"))

    seeds = [f".nodeset v({node})={value:.9g}" for node, value in sorted(voltages.items())]
    second = f"{mode}_{stored}"
    log = run(setup, second, body + section.lines(levels) + seeds, control)
    if "transient op" in log.lower():
        raise BenchError(f"{mode}, stored {stored}: the operating point converged only by ngspice's transient "
                         f"fallback; see {setup.folder / second}")
    voltages, currents = _solution(read_raw(setup.folder / second / "op.raw"))
    return State(mode, stored, setup.corner.vdd, voltages, currents, tuple(section.instances))
