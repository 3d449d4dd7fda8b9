"""delay_loss bench: the latch bit's own footer-loaded write against VVSS tied to VSS"""

import re
from dataclasses import dataclass
from pathlib import Path

from ugmora.bench import BenchError
from ugmora.bench.section import SECTION, STORE, STORE_N, multiplied
from ugmora.bench.spice import figures as read_figures
from ugmora.bench.spice import run as run_deck
from ugmora.characterise.grid import SLEWS, ramp_ns

REPO = Path(__file__).resolve().parents[2]
BIT_LEF = REPO / "cells" / "ugm_latbit_1" / "ugm_latbit_1.lef"

# cells that switch at once on one footer: the block's section_bits (params/ugm_latch_array.toml)
K = 2
# D slews (ns): the kit's middle grid point, and the least that a block may give the bit cells. The
# routed block's D drivers give 0.288 ns at least at ss in the max analysis, where the 5% late derate
# applies, and block/timing_ss.tcl fails on a bit cell's D slew under the floor. A faster D loses
# more, so the load and K searches of the sizing loop run at the floor.
SLEW_NS = SLEWS[3]
SLEW_FLOOR_NS = 0.25
SLEWS_JUDGED = (SLEW_NS, SLEW_FLOOR_NS)
# The section's VVSS wire, from the routed block's four VVSS nets (doc/block.rst, VVSS nets; make block,
# build/block/vvss.txt). Its resistance is the greatest from a footer to its farthest bit cell,
# spread over the N/2 = 16 bit widths of 4.32 um from the footer to the far cells: 274.1 ohm, seen on
# vvss_0 of the route before the read stages were fixed beside their bit cells, and kept as a bound
# over the later routes (216.8 ohm at most). It is OpenRCX's figure (6_final.spef), about 2.2 times
# the typical hand calculation of that table, because its rules give each via the specification's
# largest value; the bench takes the greater. The capacitance is the greatest per routed um over the
# same routes (vvss_1 of the later one), so the length sets the wire's capacitance.
WIRE_OHM_PER_UM = 274.1 / (16 * 4.32)
WIRE_FF_PER_UM = 0.1335
# The poly link between the two MS halves, which the capacitance-only extraction leaves out
# (doc/footer.rst, Layout: about 26 ohm by hand calculation). The bench puts it in series with the
# whole switch, a bound: where a block joins VVSS to one half, only the other half's current crosses it.
LINK_OHM = 26.0
# Wire capacitance of a Q net to its read stage: the greatest of the block's 128 (6_final.spef,
# net q_3[9]) before the read stages were fixed beside their bit cells, a bound over the later routes
# (1.95 fF at most). The read stage itself is the kit's sg13g2_nand2_1, as a transistor netlist.
Q_WIRE_FF = 5.49
# RC sections of the wire from the footer to the switching cells
LADDER = 8

# D holds 1, falls at DELAY, holds, then rises; each edge is followed by HOLD (s)
DELAY = 1e-9
HOLD = 3e-9
STEP = 1e-12
MAX_STEP = 2e-12
EDGES = ("fall", "rise")


@dataclass(frozen=True)
class Wire:
    """The VVSS wire from the footer to the far cells of a section of bits each width_um wide."""
    length_um: float
    ohm_per_um: float = WIRE_OHM_PER_UM
    ff_per_um: float = WIRE_FF_PER_UM
    link_ohm: float = LINK_OHM
    sections: int = LADDER

    def __post_init__(self):
        if self.sections < 4 or self.sections % 2:
            raise BenchError(f"the wire needs an even number of at least 4 RC sections, not {self.sections}")
        if min(self.length_um, self.ohm_per_um, self.link_ohm) <= 0 or self.ff_per_um < 0:
            raise BenchError(f"the wire's length, resistances and capacitance must be positive: {self}")

    @property
    def ohm(self):
        """Resistance from the footer's VVSS pin to the far end, link included."""
        return self.link_ohm + self.length_um * self.ohm_per_um

    def lines(self):
        """Link, then the ladder from node W0 to W<sections>, each section's capacitance at its far node."""
        r = self.length_um * self.ohm_per_um / self.sections
        c = self.length_um * self.ff_per_um / self.sections
        lines = [f"RLINK VF W0 {self.link_ohm:.6g}"]
        for index in range(1, self.sections + 1):
            lines += [f"RW{index} W{index - 1} W{index} {r:.6g}", f"CW{index} W{index} 0 {c:.6g}f"]
        return lines

    @property
    def far(self):
        return f"W{self.sections}"



def cell_width_um(lef=BIT_LEF):
    """The bit cell's width from its committed LEF."""
    path = Path(lef)
    if not path.is_file():
        raise BenchError(f"no LEF {path}")
    found = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise BenchError(f"{path}: expected one SIZE line, found {len(found)}")
    try:
        width = float(found[0][0])
    except ValueError:
        raise BenchError(f"{path}: unparsed SIZE width '{found[0][0]}'") from None
    if width <= 0:
        raise BenchError(f"{path}: the width {width} is not positive")
    return width


def section_wire(size=SECTION, lef=BIT_LEF):
    """N/2 cell widths from the footer to the far cells."""
    return Wire(size / 2 * cell_width_um(lef))


def holders(size, k, wire):
    """Nodes of the cells that hold their state, as (node, count): the half of the section beyond the
    footer at W0, and the rest of the written cells' half spread along the wire, farther nodes first."""
    half = size // 2
    if not 1 <= k <= half:
        raise BenchError(f"K is {k}; it must be at least 1 and at most the {half} cells on one side of the footer")
    along = half - k
    nodes = [f"W{index}" for index in range(1, wire.sections)]
    counts = [along // len(nodes)] * len(nodes)
    for index in range(along % len(nodes)):
        counts[-1 - index] += 1
    return [("W0", size - half)] + [(node, count) for node, count in zip(nodes, counts) if count]


def deck(setup, section, gated, k, q_load_ff, wire, read_stage=True, slew_ns=SLEW_NS):
    """Body and control of one transient: K cells written through D at the far end of the wire, the
    others holding a 1; gated through the footer and wire, or with every cell's VVSS tied to VSS.
    Each written Q carries q_load_ff, and its read stage unless read_stage is false."""
    if q_load_ff < 0:
        raise BenchError(f"the Q load {q_load_ff} fF is negative")
    if not slew_ns > 0:
        raise BenchError(f"the D slew {slew_ns} ns is not positive")
    groups = holders(section.size, k, wire)
    vdd = setup.corner.vdd
    ramp = ramp_ns(slew_ns) * 1e-9
    fall, rise = DELAY, DELAY + ramp + HOLD
    stop = rise + ramp + HOLD
    bit, load = section.bit, section.load

    # one multiplied bit and read stage for each count
    counts = sorted({k, *(count for _, count in groups)})
    body = [f'.include "{setup.netlist}"', load.text(),
            *(multiplied(cell, count).text() for count in counts for cell in (bit, load)),
            "VDD VDD 0 {vdd}", "VSS VSS 0 0", "VDDP VDDP 0 {vdd}", "VSEL SEL 0 0",
            f"VD D 0 PWL(0 {{vdd}} {fall:.6g} {{vdd}} {fall + ramp:.6g} 0 {rise:.6g} 0 {rise + ramp:.6g} {{vdd}})",
            "VG GATE 0 {vdd}", "VGN GATE_N 0 0",
            "VDH DH 0 {vdd}", "VGH GATEH 0 0", "VGNH GATE_NH 0 {vdd}"]
    if gated:
        body += ["VSLEEP SLEEP 0 0", "VDROWSY DROWSY 0 0", f"XF SLEEP DROWSY VF VDD VSS {section.footer.name}",
                 *wire.lines()]
    else:
        body += ["VTIEK WK VSS 0", "VTIEH WH VSS 0"]

    # written cells, then the holding groups
    body += [f"xk D GATE GATE_N QK {wire.far if gated else 'WK'} VDD VSS {bit.name}_m{k}",
             *([f"xlk YK QK SEL VDDP VSS {load.name}_m{k}"] if read_stage else []),
             f"CQK QK 0 {k * q_load_ff:.6g}f"]
    for index, (node, count) in enumerate(groups):
        body += [f"xh{index} DH GATEH GATE_NH QH{index} {node if gated else 'WH'} VDD VSS {bit.name}_m{count}",
                 f"xlh{index} YH{index} QH{index} SEL VDDP VSS {load.name}_m{count}",
                 f"CQH{index} QH{index} 0 {count * q_load_ff:.6g}f",
                 f".ic v(xh{index}.{STORE})={{vdd}} v(xh{index}.{STORE_N})=0"]

    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    end = stop - HOLD / 10
    control = [f"tran {STEP:.6g} {stop:.6g} 0 {MAX_STEP:.6g}",
               f"meas tran fall trig v(d) val={half:.6g} fall=1 targ v(qk) val={half:.6g} fall=1",
               f"meas tran rise trig v(d) val={half:.6g} rise=1 targ v(qk) val={half:.6g} rise=1",
               f"meas tran qk_end find v(qk) at={end:.6g}",
               *(f"meas tran qh{index}_end find v(qh{index}) at={end:.6g}" for index in range(len(groups)))]
    keys = ["fall", "rise", "qk_end", *(f"qh{index}_end" for index in range(len(groups)))]
    if gated:
        control.append(f"meas tran vvss_peak max v({wire.far}) from={fall:.6g} to={stop:.6g}")
        keys.append("vvss_peak")
    else:
        # the discharging node of each edge (Q falls, or SN falls as D rises), its 80 to 20% time,
        # and the written cells' ground current
        control += [f"meas tran fall_slew trig v(qk) val={high:.6g} fall=1 targ v(qk) val={low:.6g} fall=1",
                    f"meas tran rise_slew trig v(xk.{STORE_N}) val={high:.6g} fall=1 "
                    f"targ v(xk.{STORE_N}) val={low:.6g} fall=1",
                    f"meas tran fall_ipeak max i(vtiek) from={fall:.6g} to={rise:.6g}",
                    f"meas tran rise_ipeak max i(vtiek) from={rise:.6g} to={stop:.6g}"]
        keys += ["fall_slew", "rise_slew", "fall_ipeak", "rise_ipeak"]
    control += [f'echo "ugm: {key} = $&{key}"' for key in keys]
    return body, control, keys


def simulate(setup, section, gated, k=K, q_load_ff=Q_WIRE_FF, wire=None, read_stage=True, slew_ns=SLEW_NS):
    """One transient's figures (s, V, A)."""
    wire = wire or section_wire(section.size)
    body, control, keys = deck(setup, section, gated, k, q_load_ff, wire, read_stage, slew_ns)
    name = (f"{'footer' if gated else 'tied'}_k{k}_q{q_load_ff:g}{'' if read_stage else '_bare'}"
            f"_s{slew_ns:g}_w{wire.ohm:.6g}")
    log = run_deck(setup, name, body, control)
    values = read_figures(log, keys, str(setup.folder / name))
    vdd = setup.corner.vdd
    low = [f"{key} {value:.3f} V" for key, value in values.items() if key.endswith("_end") and value < 0.9 * vdd]
    if low:
        raise BenchError(f"{name}: a Q ends below 90% of VDD ({', '.join(low)}); see {setup.folder / name}")
    for edge in EDGES:
        if values[edge] <= 0:
            raise BenchError(f"{name}: the {edge} delay is {values[edge]:.3g} s, not positive")
    return values


def losses(footer, tied):
    """Loss of each edge in percent, from the two runs' delays."""
    return {edge: 100 * (footer[edge] / tied[edge] - 1) for edge in EDGES}


def measure(setup, section, k=K, q_load_ff=Q_WIRE_FF, wire=None, read_stage=True, slew_ns=SLEW_NS, log=print):
    """Both runs at one K, Q load and D slew: (figures, the tied run, the footer run)."""
    wire = wire or section_wire(section.size)
    tied = simulate(setup, section, False, k, q_load_ff, wire, read_stage, slew_ns)
    footer = simulate(setup, section, True, k, q_load_ff, wire, read_stage, slew_ns)
    loss = losses(footer, tied)
    load = f"{q_load_ff:g} fF{' + read stage' if read_stage else ''}"
    log(f"delay_loss: {setup.corner.name} K {k}, Q load {load}, D slew {slew_ns:g} ns, wire {wire.ohm:.1f} ohm: "
        f"fall {tied['fall'] * 1e12:.2f} -> {footer['fall'] * 1e12:.2f} ps ({loss['fall']:+.2f}%), "
        f"rise {tied['rise'] * 1e12:.2f} -> {footer['rise'] * 1e12:.2f} ps ({loss['rise']:+.2f}%), "
        f"VVSS peak {footer['vvss_peak'] * 1e3:.1f} mV")
    values = {
        "loss_pct": max(loss.values()),
        "loss_fall_pct": loss["fall"],
        "loss_rise_pct": loss["rise"],
        "delay_fall_ps": tied["fall"] * 1e12,
        "delay_rise_ps": tied["rise"] * 1e12,
        "vvss_peak_mv": footer["vvss_peak"] * 1e3,
        "wire_ohm": wire.ohm,
    }
    return values, tied, footer


def worst(setup, section, log=print, **options):
    """loss_pct, the worse over the judged D slews, and each slew's figures {slew: figures}."""
    each = {slew: measure(setup, section, slew_ns=slew, log=log, **options)[0] for slew in SLEWS_JUDGED}
    return max(values["loss_pct"] for values in each.values()), each


def run(setup, section, log=print):
    loss, each = worst(setup, section, log)
    kit, floor = each[SLEW_NS], each[SLEW_FLOOR_NS]
    return {
        "loss_pct": loss,
        "loss_kit_slew_pct": kit["loss_pct"],
        "loss_floor_slew_pct": floor["loss_pct"],
        "loss_fall_pct": max(values["loss_fall_pct"] for values in each.values()),
        "loss_rise_pct": max(values["loss_rise_pct"] for values in each.values()),
        "delay_fall_ps": kit["delay_fall_ps"],
        "delay_rise_ps": kit["delay_rise_ps"],
        "vvss_peak_mv": max(values["vvss_peak_mv"] for values in each.values()),
        "wire_ohm": kit["wire_ohm"],
    }


# current forced into VVSS to find the footer's on-resistance (A): about 50 to 100 mV across the switch
PROBE_A = 100e-6


def on_resistance(setup, section):
    """The footer's on-resistance in active mode from an operating point, VVSS over a current forced
    into it (ohm)."""
    body = [f'.include "{setup.netlist}"', "VDD VDD 0 {vdd}", "VSS VSS 0 0", "VSLEEP SLEEP 0 0",
            "VDROWSY DROWSY 0 0", f"XF SLEEP DROWSY VF VDD VSS {section.footer.name}",
            f"IPROBE 0 VF {PROBE_A:.6g}"]
    control = ["op", "let vf = v(vf)", 'echo "ugm: vf = $&vf"']
    values = read_figures(run_deck(setup, "on_resistance", body, control), ("vf",),
                          str(setup.folder / "on_resistance"))
    if not values["vf"] > 0:
        raise BenchError(f"VVSS is {values['vf']:.3g} V with {PROBE_A * 1e6:g} uA forced into it")
    return values["vf"] / PROBE_A
