"""modes bench: VVSS and leakage of a section in each mode of the footer"""

import dataclasses

from ugmora.bench import BenchError
from ugmora.bench.section import Levels
from ugmora.bench.settle import settle

# inputs of each mode: the write enable is closed and D high, except in deep sleep, where GATE is
# raised as well so that no write gate has a field across its oxide
MODES = {
    "active": Levels(sleep=0, drowsy=0),
    "sleep": Levels(sleep=1, drowsy=0, gate=1),
    "drowsy": Levels(sleep=1, drowsy=1),
}
KEEPS_DATA = ("active", "drowsy")
UNGATED = "ungated"
STORED = (0, 1)

FIGURES = ("vvss_active_mv", "vvss_sleep_mv", "vvss_drowsy_mv", "sleep_minus_drowsy_mv",
           "leak_ungated_na", "leak_active_na", "leak_sleep_na", "leak_drowsy_na",
           "sleep_leak_ratio", "drowsy_leak_ratio", "sleep_told_apart", "sleep_split_mv")


def settle_all(setup, section, log=print):
    """Every mode and the ungated reference, for both stored values."""
    states = {}
    ungated = dataclasses.replace(section, gated=False)
    for stored in STORED:
        for mode, levels in MODES.items():
            states[(mode, stored)] = settle(setup, section, mode, levels, stored)
        states[(UNGATED, stored)] = settle(setup, ungated, UNGATED, MODES["drowsy"], stored)
        for mode in (*MODES, UNGATED):
            state = states[(mode, stored)]
            log(f"modes: {setup.corner.name} {mode:8} stored {stored}: VVSS {state.vvss * 1e3:8.2f} mV, "
                f"split {state.split * 1e3:9.3f} mV, leakage {state.leakage * 1e9:9.4f} nA")
    return states


def figures(states):
    """The bench's figures, each the worse over the stored values. A mode that keeps data and
    ends undecided fails the bench; deep sleep only reports whether the values are told apart."""
    for stored in STORED:
        for mode in (*KEEPS_DATA, UNGATED):
            if (mode, stored) not in states:
                raise BenchError(f"no settled state of {mode} mode with {stored} stored")
            states[(mode, stored)].require_kept()
        if ("sleep", stored) not in states:
            raise BenchError(f"no settled state of sleep mode with {stored} stored")

    def each(function):
        return [function(stored) for stored in STORED]

    def vvss(mode):
        return each(lambda stored: states[(mode, stored)].vvss * 1e3)

    def leak(mode):
        return each(lambda stored: states[(mode, stored)].leakage * 1e9)

    def ratio(mode):
        return each(lambda stored: states[(mode, stored)].leakage / states[(UNGATED, stored)].leakage)

    for stored in STORED:
        if states[(UNGATED, stored)].leakage <= 0:
            raise BenchError(f"the ungated section with {stored} stored draws no power "
                             f"({states[(UNGATED, stored)].leakage:.3g} A)")

    sleep = [states[("sleep", stored)] for stored in STORED]
    return {
        "vvss_active_mv": max(vvss("active")),
        "vvss_sleep_mv": min(vvss("sleep")),
        "vvss_drowsy_mv": max(vvss("drowsy")),
        "sleep_minus_drowsy_mv": min(each(lambda stored: (states[("sleep", stored)].vvss
                                                          - states[("drowsy", stored)].vvss) * 1e3)),
        "leak_ungated_na": max(leak(UNGATED)),
        "leak_active_na": max(leak("active")),
        "leak_sleep_na": max(leak("sleep")),
        "leak_drowsy_na": max(leak("drowsy")),
        "sleep_leak_ratio": max(ratio("sleep")),
        "drowsy_leak_ratio": max(ratio("drowsy")),
        "sleep_told_apart": min(int(state.kept) for state in sleep),
        "sleep_split_mv": min(state.split * 1e3 for state in sleep),
    }


def run(setup, section, log=print):
    return figures(settle_all(setup, section, log))
