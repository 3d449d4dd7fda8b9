"""Benches of the footer"""

from ugmora.characterise.deck import Deck, echo, measure, number
from ugmora.characterise.grid import ramp_ns
from ugmora.characterise.latch import CAPACITANCE_SLEW, START, VVSS_SWING, _step

CELL = "ugm_tmfooter_hv_1"
PORTS = ("SLEEP", "DROWSY", "VVSS", "VDD", "VSS")
PINS = ("SLEEP", "DROWSY")


def capacitance_keys():
    keys = [f"{pin.lower()}_{other}_{edge}" for pin in PINS for other in (0, 1) for edge in ("rise", "fall")]
    return keys + ["vvss_off_rise", "vvss_off_fall"]


def capacitance(corner, netlist):
    """Charge of SLEEP and DROWSY up to their 50% point, each with the other pin low and high and VVSS
    held at 0 V, and charge of VVSS lifted in deep sleep, where the footer drives it no more."""
    vdd = corner.vdd
    ramp = ramp_ns(CAPACITANCE_SLEW) * 1e-9
    t1 = START + 0.7e-9
    t2 = t1 + ramp + 2e-9
    stop = t2 + ramp + 2e-9

    deck = Deck(f"{CELL} input capacitance", corner, [netlist])
    deck.param(ramp=ramp, t1=t1, t2=t2, sleep0=0, sleep1=vdd, drowsy0=0, drowsy1=0, lift=0)
    deck.add("VDD VDD 0 {vdd}", "VSS VSS 0 0",
             "VVSS VVSS 0 PWL(0 0 {t1} 0 {t1+ramp} {lift} {t2} {lift} {t2+ramp} 0)",
             "VS SLEEP 0 PWL(0 {sleep0} {t1} {sleep0} {t1+ramp} {sleep1} {t2} {sleep1} {t2+ramp} {sleep0})",
             "VDR DROWSY 0 PWL(0 {drowsy0} {t1} {drowsy0} {t1+ramp} {drowsy1} {t2} {drowsy1} {t2+ramp} {drowsy0})",
             f"X1 SLEEP DROWSY VVSS VDD VSS {CELL}")

    def charges(prefix, source, to_middle=True):
        """Charge that the source gives on its rise and takes back on its fall, less its settled
        current; an input's up to its 50% point, VVSS's over the whole window."""
        lines = []
        for edge, (start, end), sign in (("rise", (t1, t2), -1), ("fall", (t2, stop), 1)):
            charge_end = start + ramp / 2 if to_middle else end
            lines += [*measure("integ", "charge", f"i({source}) from={number(start)} to={number(charge_end)}"),
                      *measure("find", "rest", f"i({source}) at={number(end - 10e-12)}"),
                      f"let pin_charge = {sign} * (charge - rest * {number(charge_end - start)})",
                      echo(f"{prefix}_{edge}", "pin_charge")]
        return lines

    for pin, source in (("SLEEP", "vs"), ("DROWSY", "vdr")):
        for other in (0, 1):
            measures = charges(f"{pin.lower()}_{other}", source)
            level = other * vdd
            moving = {"sleep0": 0, "sleep1": vdd, "drowsy0": level, "drowsy1": level}
            if pin == "DROWSY":
                moving = {"sleep0": level, "sleep1": level, "drowsy0": 0, "drowsy1": vdd}
            deck.point({**moving, "lift": 0},
                       f"tran {number(_step(ramp))} {number(stop)}", measures)

    # deep sleep: SLEEP high, DROWSY low, neither moves
    measures = charges("vvss_off", "vvss", to_middle=False)
    deck.point({"sleep0": vdd, "sleep1": vdd, "drowsy0": 0, "drowsy1": 0, "lift": VVSS_SWING},
               f"tran {number(_step(ramp))} {number(stop)}", measures)
    return deck, capacitance_keys()
