"""wakeup bench: VVSS back to ground after deep sleep and after drowsy"""

import dataclasses

from ugmora.bench import BenchError
from ugmora.bench.modes import MODES, STORED
from ugmora.bench.settle import settle
from ugmora.bench.spice import figures as read_figures
from ugmora.bench.spice import run as run_deck
from ugmora.characterise.grid import SLEWS, ramp_ns

# VVSS counts as woken at this share of VDD
AWAKE = 0.05
# SLEEP falls at the kit's middle grid slew (ns), after the settled state has held this long (s)
SLEEP_SLEW_NS = SLEWS[3]
DELAY = 0.5e-9
# longest wait for VVSS, and the step bounds of the transient (s)
WINDOW = 40e-9
STEP = 5e-12
MAX_STEP = 20e-12


def wake(setup, section, state):
    """Transient from a settled state: SLEEP falls; returns (ns from SLEEP at 50% to VVSS at 5%
    of VDD, peak ground current in mA)."""
    vdd = setup.corner.vdd
    ramp = ramp_ns(SLEEP_SLEW_NS) * 1e-9
    falling = f"PWL(0 {{vdd}} {DELAY:.6g} {{vdd}} {DELAY + ramp:.6g} 0)"
    levels = dataclasses.replace(MODES[state.mode], sleep=falling)

    # GATE, held high in deep sleep, falls with SLEEP, as the periphery's word-line drivers derive it
    if MODES[state.mode].gate:
        levels = dataclasses.replace(levels, gate=falling)
    body = [f'.include "{setup.netlist}"', *section.definitions(), *section.lines(levels)]
    body += [f".ic v({node})={value:.9g}" for node, value in sorted(state.voltages.items())]
    control = [f"tran {STEP:.6g} {DELAY + WINDOW:.6g} 0 {MAX_STEP:.6g}",
               "unlet delay", f"meas tran delay trig v(sleep) val={vdd / 2:.6g} fall=1 "
               f"targ v(vvss) val={AWAKE * vdd:.6g} fall=1",
               "let rush = vecmax(abs(i(vss)))",
               'echo "ugm: delay = $&delay"', 'echo "ugm: rush = $&rush"']
    name = f"wake_{state.mode}_{state.stored}"
    log = run_deck(setup, name, body, control, may_fail=("delay",))
    values = read_figures(log, ("rush",), str(setup.folder / name))
    if "delay" not in values:
        raise BenchError(f"from {state.mode} mode with {state.stored} stored, VVSS did not fall to "
                         f"{AWAKE:.0%} of VDD within {WINDOW * 1e9:g} ns; see {setup.folder / name}")
    return values["delay"] * 1e9, values["rush"] * 1e3


def run(setup, section, log=print):
    results = {}
    for stored in STORED:
        for mode in ("sleep", "drowsy"):
            state = settle(setup, section, mode, MODES[mode], stored)
            if mode == "drowsy":
                state.require_kept()
            if state.vvss < AWAKE * setup.corner.vdd:
                results[(mode, stored)] = (0.0, 0.0)
                log(f"wakeup: {setup.corner.name} {mode} stored {stored}: VVSS starts at "
                    f"{state.vvss * 1e3:.1f} mV, below {AWAKE:.0%} of VDD, so it counts as awake at once")
                continue
            results[(mode, stored)] = wake(setup, section, state)
            time, rush = results[(mode, stored)]
            log(f"wakeup: {setup.corner.name} {mode:6} stored {stored}: from VVSS {state.vvss * 1e3:.1f} mV, "
                f"{time:.3f} ns, peak ground current {rush:.3f} mA")
    return figures(results)


def figures(results):
    """Each figure the worse over the stored values."""
    for stored in STORED:
        for mode in ("sleep", "drowsy"):
            if (mode, stored) not in results:
                raise BenchError(f"no wakeup from {mode} mode with {stored} stored")
    return {
        "t_wake_ns": max(results[("sleep", stored)][0] for stored in STORED),
        "t_ready_ns": max(results[("drowsy", stored)][0] for stored in STORED),
        "wake_minus_ready_ns": min(results[("sleep", stored)][0] - results[("drowsy", stored)][0]
                                   for stored in STORED),
        "rush_peak_ma": max(results[(mode, stored)][1] for mode in ("sleep", "drowsy") for stored in STORED),
    }
