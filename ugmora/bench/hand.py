"""Deep-sleep leakage of a section by hand calculation, at tt"""

from ugmora.bench import BenchError

# Currents per um of width at tt, 1.2 V, 25 C: single-device operating points of the kit's models at
# the least L (tests/test_bench_figures.py repeats them). Off: gate at its source, the full supply
# across the channel.
OFF_A_PER_UM = {
    "sg13_lv_pmos": 42.0e-12,
    "sg13_hv_pmos": 0.0665e-12,
    "sg13_hv_nmos": 0.0386e-12,
}
# Gate tunnelling of thin oxide, gate high over a channel at 0 V, at W = 0.15 um and L = 0.13 um. It does
# not scale with W (a 1 um device tunnels 29.4 pA, not 6.7 times 6.9 pA), so it serves that size alone.
GATE_HIGH_A_PER_UM = {"sg13_lv_nmos": 6.90e-12}
GATE_HIGH_SIZE_UM = (0.15, 0.13)
THICK = ("sg13_hv_nmos", "sg13_hv_pmos")


def _figure(table, model, what):
    if model in THICK and table is not OFF_A_PER_UM:
        return 0.0
    try:
        return table[model]
    except KeyError:
        raise BenchError(f"the hand calculation has no {what} figure for {model}") from None


def deep_sleep(footer):
    """Paths of a section in deep sleep (SLEEP high, DROWSY low), with VVSS near VDD and GATE, GATE_N
    and D high: {path: A}. Every bit node then sits near VDD, and no write gate has a field across
    its oxide, so only the footer's paths remain."""
    inverter = footer.inverter
    if footer.ms2.model not in THICK and (footer.ms2.w_um, footer.ms2.l_um) != GATE_HIGH_SIZE_UM:
        raise BenchError(f"the hand calculation's gate-high figure holds for an MS2 of "
                         f"{GATE_HIGH_SIZE_UM[0]:g} by {GATE_HIGH_SIZE_UM[1]:g} um only, not "
                         f"{footer.ms2.w_um:g} by {footer.ms2.l_um:g} um")
    return {
        "MS1 off": footer.ms1.w_um * _figure(OFF_A_PER_UM, footer.ms1.model, "off"),
        "MS off": footer.ms.w_um * _figure(OFF_A_PER_UM, footer.ms.model, "off"),
        "MD1 off": footer.md.w_um * _figure(OFF_A_PER_UM, footer.md.model, "off"),
        "inverter NMOS off": inverter.wn_um * _figure(OFF_A_PER_UM, inverter.nmos_model, "off"),
        "MS2 gate high": footer.ms2.w_um * _figure(GATE_HIGH_A_PER_UM, footer.ms2.model, "gate-high"),
    }


def delay_loss_fall(on_ohm, wire_ohm, peak_a, slew_s, delay_s, vdd):
    """Delay loss (%) of the written cells' Q fall by hand. Their peak ground current in the tied run,
    through the footer's on-resistance and the wire, lifts their ground by dV at once. Q falls
    through the output NMOS on VVSS at 0.6 VDD over its 80 to 20% time, so it crosses 50% later by
    dV over that slope. The VVSS capacitance, which takes part of the current, is left out."""
    for name, value in (("on-resistance", on_ohm), ("wire resistance", wire_ohm), ("peak current", peak_a),
                        ("slew", slew_s), ("delay", delay_s), ("VDD", vdd)):
        if not value > 0:
            raise BenchError(f"the hand delay loss needs a positive {name}, not {value}")
    lift = (on_ohm + wire_ohm) * peak_a
    return 100 * lift * slew_s / (0.6 * vdd) / delay_s
