"""Retention latch array for the routed block"""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ugmora import kit
from ugmora import params as parameters
from ugmora.verilog import source_name

KEYS = ("design", "kit", "bit_cell", "footer", "read_stage", "words", "bits", "section_bits",
        "section_cells_max", "floorplan")
OPTIONAL_KEYS = ("mode_groups",)
FLOORPLAN_KEYS = ("die_um", "core_um", "bit_cell_sites", "read_stage_sites", "slice_sites", "column")
COLUMN_KEYS = ("site", "rows")
FOOTER_ROWS = 2
# Free sites between a bit cell and its read stage. Detailed placement pads every cell by one site on
# each side and fails its padding check on fixed cells one site apart.
READ_GAP_SITES = 2
# kit cells that drive D (with SLEEP on its second input), GATE and GATE_N
DATA_DRIVER = "sg13g2_or2_1"
GATE_DRIVER = "sg13g2_a21oi_2"
GATE_N_DRIVER = "sg13g2_or2_2"


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class Footer:
    name: str
    section: int
    site: int
    row: int


@dataclass(frozen=True)
class Block:
    design: str
    bit_cell: str
    footer: str
    read_stage: str
    words: int
    bits: int
    section_bits: int
    die_um: tuple
    core_um: tuple
    bit_cell_sites: int
    read_stage_sites: int
    slice_sites: int
    footers: tuple
    source: Path

    @property
    def sections(self):
        return self.bits // self.section_bits

    @property
    def address_bits(self):
        return (self.words - 1).bit_length()

    @property
    def sites(self):
        return round((self.core_um[2] - self.core_um[0]) / kit.SITE_WIDTH_UM)

    @property
    def rows(self):
        return round((self.core_um[3] - self.core_um[1]) / kit.ROW_HEIGHT_UM)

    def section_of(self, bit):
        return bit // self.section_bits

    @property
    def section_sites(self):
        return self.section_bits * self.slice_sites

    def places(self):
        """Each footer, and the bit cells and read stages of its section, as (name, master, site, row).

        A section is its bit slices side by side, each slice a column of bit cells, one word a row, half
        of the words below the footer and half above it. Each read stage sits in its bit cell's row, two
        sites to the right, and the rest of the slice is left to the placer for the read multiplexer.
        """
        below = self.words // 2
        places = []
        for footer in self.footers:
            places.append((footer.name, self.footer, footer.site, footer.row))
            for slice_ in range(self.section_bits):
                bit = footer.section * self.section_bits + slice_
                site = footer.site + slice_ * self.slice_sites
                for word in range(self.words):
                    row = footer.row - below + word if word < below else footer.row + FOOTER_ROWS + word - below
                    places.append((f"bit_w{word}_b{bit}", self.bit_cell, site, row))
                    places.append((f"read_w{word}_b{bit}", self.read_stage,
                                   site + self.bit_cell_sites + READ_GAP_SITES, row))
        return places


def _whole(reader, key, value, least=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        reader(key, f"{value!r} is not a whole number of at least {least}")
    return value


def _steps(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def _box(reader, key, value):
    if (not isinstance(value, list) or len(value) != 4
            or any(isinstance(one, bool) or not isinstance(one, (int, float)) for one in value)):
        reader(key, f"{value!r} is not four numbers (x0, y0, x1, y1 in um)")
    if value[2] <= value[0] or value[3] <= value[1]:
        reader(key, f"{value} is empty")
    return tuple(float(one) for one in value)


def footer_k_max(path, footer):
    """The most cells that may switch at once on the footer, from the sizing loop's resolved set."""
    try:
        params = parameters.load_sized(path)
    except parameters.ParamError as error:
        raise BlockError(str(error)) from None
    if params.cell != footer:
        raise BlockError(f"{path} sizes {params.cell}, not the block's footer {footer}")
    return params.sized.k_max


def read(path, footer_params=None):
    """The block's parameter set; with footer_params, the footer's resolved set, whose largest K
    bounds the bit slices of a section."""
    path = Path(path)

    def fail(key, text):
        raise BlockError(f"{path}: {key}: {text}")

    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise BlockError(f"{path}: no such parameter file") from None
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path}: not valid TOML: {error}") from None

    # check names before values
    for table, required, optional, prefix in ((data, KEYS, OPTIONAL_KEYS, ""),
                                              (data.get("floorplan", {}), FLOORPLAN_KEYS, (), "floorplan.")):
        if not isinstance(table, dict):
            fail(prefix.rstrip("."), "must be a [section]")
        allowed = required + optional
        for name in table:
            if name not in allowed:
                fail(prefix + name, f"unknown key (expected {', '.join(allowed)})")
        for name in required:
            if name not in table:
                fail(prefix + name, "missing")
    if data["kit"] != kit.KIT:
        fail("kit", f"{data['kit']!r} is not the kit of this project ({kit.KIT})")
    for key in ("design", "bit_cell", "footer", "read_stage"):
        if not isinstance(data[key], str) or not re.fullmatch(r"[a-z][a-z0-9_]*", data[key]):
            fail(key, f"{data[key]!r} is not a cell name")

    # one SLEEP and DROWSY pair for the whole array
    groups = data.get("mode_groups", 1)
    if isinstance(groups, bool) or not isinstance(groups, int) or groups != 1:
        fail("mode_groups", f"{groups!r} is refused: every word line reaches every section, so a section "
                            "cannot take a mode of its own, and each mode group would need word lines of its own")

    # sections of whole bit slices, no larger than the footer's rating
    words, bits = _whole(fail, "words", data["words"], 2), _whole(fail, "bits", data["bits"])
    section_bits = _whole(fail, "section_bits", data["section_bits"])
    most = _whole(fail, "section_cells_max", data["section_cells_max"])
    if bits % section_bits:
        fail("section_bits", f"{bits} bits do not split into sections of {section_bits} bit slices")
    if words * section_bits > most:
        fail("section_bits", f"a section of {section_bits} bit slices of {words} words holds "
                             f"{words * section_bits} bit cells, over the {most} its footer serves")
    if footer_params is not None:
        k_max = footer_k_max(footer_params, data["footer"])
        if section_bits > k_max:
            fail("section_bits", f"a word write switches {section_bits} cells on one footer at once, over the "
                                 f"{k_max} that the sized footer holds within the delay-loss limit ({footer_params})")

    # core on whole sites and rows
    floorplan = data["floorplan"]
    die, core = _box(fail, "floorplan.die_um", floorplan["die_um"]), _box(fail, "floorplan.core_um", floorplan["core_um"])
    if not (die[0] <= core[0] and die[1] <= core[1] and core[2] <= die[2] and core[3] <= die[3]):
        fail("floorplan.core_um", f"{core} is not inside the die {die}")
    if not _steps(core[2] - core[0], kit.SITE_WIDTH_UM) or not _steps(core[3] - core[1], kit.ROW_HEIGHT_UM):
        fail("floorplan.core_um", f"{core} is not whole {kit.SITE_WIDTH_UM} um sites by {kit.ROW_HEIGHT_UM} um rows")
    if not _steps(core[0], kit.SITE_WIDTH_UM):
        fail("floorplan.core_um", f"the core's left edge {core[0]} um is off the {kit.SITE_WIDTH_UM} um site grid")

    columns = floorplan["column"]
    if not isinstance(columns, list) or not columns:
        fail("floorplan.column", "needs at least one [[floorplan.column]]")
    widths = [_whole(fail, f"floorplan.{key}", floorplan[key])
              for key in ("bit_cell_sites", "read_stage_sites", "slice_sites")]
    bit_sites, read_sites, slice_sites = widths
    if slice_sites < bit_sites:
        fail("floorplan.slice_sites", f"a slice of {slice_sites} sites is narrower than the bit cell's {bit_sites}")
    if slice_sites < bit_sites + READ_GAP_SITES + read_sites:
        fail("floorplan.slice_sites", f"a slice of {slice_sites} sites cannot hold the bit cell's {bit_sites}, "
                                      f"{READ_GAP_SITES} free sites and the read stage's {read_sites}")
    block = Block(data["design"], data["bit_cell"], data["footer"], data["read_stage"], words, bits, section_bits,
                  die, core, *widths, (), path)
    footers = _place(fail, block, columns)
    if len(footers) != block.sections:
        fail("floorplan.column", f"{len(footers)} footer places for {block.sections} sections")
    return Block(**{**vars(block), "footers": tuple(footers)})


def _place(fail, block, columns):
    """Footer places in column order, one a section, on even row lines and whole sites."""
    footers = []
    below, above = block.words // 2, block.words - block.words // 2
    for number, column in enumerate(columns):
        key = f"floorplan.column[{number}]"
        if not isinstance(column, dict) or set(column) != set(COLUMN_KEYS):
            fail(key, f"must have exactly the keys {', '.join(COLUMN_KEYS)}")
        site = column["site"]
        if isinstance(site, bool) or not isinstance(site, int):
            fail(f"{key}.site", f"{site!r} is off the site grid: give a whole number of "
                                f"{kit.SITE_WIDTH_UM} um sites from the core's left edge")
        if site < 0 or site + block.section_sites > block.sites:
            fail(f"{key}.site", f"a section of {block.section_sites} sites at site {site} reaches outside "
                                f"the core's {block.sites} sites")
        rows = column["rows"]
        if not isinstance(rows, list) or not rows:
            fail(f"{key}.rows", f"{rows!r} is not a list of rows")
        for row in rows:
            if isinstance(row, bool) or not isinstance(row, int) or row < 0:
                fail(f"{key}.rows", f"{row!r} is not a row number")
            if row % FOOTER_ROWS:
                fail(f"{key}.rows", f"row {row} is odd: a footer's lower edge must be on an even row "
                                    "line, where the VSS rail runs, or its rails short VDD to VSS")
            if row < below or row + FOOTER_ROWS + above > block.rows:
                fail(f"{key}.rows", f"a footer on row {row} leaves no room for {below} word rows below it "
                                    f"and {above} above it in the core's {block.rows} rows")
            footers.append(Footer(f"footer_{len(footers)}", len(footers), site, row))

    # keep sections apart
    height = block.words + FOOTER_ROWS
    for one in footers:
        for other in footers[one.section + 1:]:
            if abs(one.site - other.site) < block.section_sites and abs(one.row - other.row) < height:
                fail("floorplan.column", f"the sections of {one.name} and {other.name} overlap")
    return footers


def verilog(block):
    """Structural netlist of the array: bit cells, footers and read stages placed, the periphery as RTL."""
    words, bits, address = block.words, block.bits, block.address_bits
    top = address - 1
    lines = [
        f"// Generated by ugmora.block from {source_name(block.source)}; do not edit.",
        f"module {block.design} (CLK, WE, WA, RA, DIN, DOUT, SLEEP, DROWSY);",
        "  input CLK;",
        "  input WE;",
        f"  input [{top}:0] WA;",
        f"  input [{top}:0] RA;",
        f"  input [{bits - 1}:0] DIN;",
        f"  output [{bits - 1}:0] DOUT;",
        "  input SLEEP;",
        "  input DROWSY;",
        "",
        "  // write port, taken at the rising clock edge",
        "  reg we_q;",
        f"  reg [{top}:0] wa_q;",
        f"  reg [{bits - 1}:0] din_q;",
        "  always @(posedge CLK) begin",
        "    we_q <= WE;",
        "    wa_q <= WA;",
        "    din_q <= DIN;",
        "  end",
        "",
        "  // word enables, never in standby",
        f"  wire [{words - 1}:0] enable_n;",
        f"  wire [{words - 1}:0] gate;",
        f"  wire [{words - 1}:0] gate_n;",
        f"  wire [{words - 1}:0] rsel;",
    ]
    for word in range(words):
        lines.append(f"  assign enable_n[{word}] = ~(we_q & (wa_q == {address}'d{word}) & ~SLEEP);")

    # GATE is raised in deep sleep only once DROWSY has fallen. A word line held high in drowsy mode
    # lifts every section's VVSS it reaches, so awake must never be a function of SLEEP alone.
    lines += ["", "  // awake in active and drowsy modes",
              "  wire awake;",
              "  assign awake = ~(SLEEP & ~DROWSY);",
              f"  wire [{words - 1}:0] close;"]
    for word in range(words):
        lines.append(f"  assign close[{word}] = enable_n[{word}] & awake;")

    # The word lines are driven by cells of their own, so that CLK reaches no gate but these and the
    # flip-flops: the clock tree is built from CLK alone, and no buffer it leaves out may overload.
    lines += ["", "  // word line drivers: a word's latches are open while CLK is low, and GATE is high in deep sleep"]
    for word in range(words):
        lines.append(f"  {GATE_DRIVER} gate_w{word} (.A1(CLK), .A2(awake), .B1(close[{word}]), .Y(gate[{word}]));")
        lines.append(f"  {GATE_N_DRIVER} gate_n_w{word} (.A(CLK), .B(enable_n[{word}]), .X(gate_n[{word}]));")
    lines += ["", "  // read select of each word, low in standby"]
    for word in range(words):
        lines.append(f"  assign rsel[{word}] = (RA == {address}'d{word}) & ~SLEEP;")

    # switched grounds, bit cells and read stages
    lines += ["", "  // switched ground of each section"]
    lines += [f"  wire vvss_{section};" for section in range(block.sections)]
    for footer in block.footers:
        lines.append(f"  {block.footer} {footer.name} (.SLEEP(SLEEP), .DROWSY(DROWSY), .VVSS(vvss_{footer.section}));")
    # Each half of a slice has a D driver of its own, which holds D at VDD in standby so that no write
    # gate half opens. The D nets are dont_touch in the flow, so their fanout is kept to a half slice here.
    lines += ["", "  // data drivers, one for each half of a bit slice"]
    for bit in range(bits):
        lines.append(f"  wire [1:0] d_{bit};")
        for half in range(2):
            lines.append(f"  {DATA_DRIVER} drive_h{half}_b{bit} (.A(din_q[{bit}]), .B(SLEEP), .X(d_{bit}[{half}]));")
    lines += ["", "  // bit cells, and the read stage on each Q"]
    for bit in range(bits):
        lines += [f"  wire [{words - 1}:0] q_{bit};", f"  wire [{words - 1}:0] rd_n_{bit};"]
        for word in range(words):
            name = f"w{word}_b{bit}"
            half = 0 if word < words // 2 else 1
            lines.append(f"  {block.bit_cell} bit_{name} (.D(d_{bit}[{half}]), .GATE(gate[{word}]), .GATE_N(gate_n[{word}]), "
                         f".Q(q_{bit}[{word}]), .VVSS(vvss_{block.section_of(bit)}));")
            lines.append(f"  {block.read_stage} read_{name} (.A(q_{bit}[{word}]), .B(rsel[{word}]), .Y(rd_n_{bit}[{word}]));")
        lines.append(f"  assign DOUT[{bit}] = ~&rd_n_{bit};")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def floorplan_tcl(block):
    """Fixed places for OpenROAD, in sites and rows from the core's lower left corner."""
    lines = [f"# Generated by ugmora.block from {source_name(block.source)}; do not edit.",
             "# widths in sites: the section, the bit cell and the read stage",
             f"set ugm_section_sites {block.section_sites}",
             f"set ugm_footer_master {block.footer}",
             f"set ugm_widths {{{block.bit_cell} {block.bit_cell_sites} {block.read_stage} {block.read_stage_sites}}}",
             "# instance, master, site, row",
             "set ugm_places {"]
    lines += [f"  {{{name} {master} {site} {row}}}" for name, master, site, row in block.places()]
    lines += ["}", ""]
    return "\n".join(lines)


def config_mk(block):
    die = " ".join(f"{one:g}" for one in block.die_um)
    core = " ".join(f"{one:g}" for one in block.core_um)
    return "\n".join([f"# Generated by ugmora.block from {source_name(block.source)}; do not edit.",
                      f"export DIE_AREA = {die}", f"export CORE_AREA = {core}", ""])


def write(block, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in ((f"{block.design}.v", verilog(block)), ("places.tcl", floorplan_tcl(block)),
                       ("floorplan.mk", config_mk(block))):
        (folder / name).write_text(text)
        written.append(folder / name)
    return written


def main():
    parser = argparse.ArgumentParser(description="write the latch array's netlist and footer places")
    parser.add_argument("params")
    parser.add_argument("--out", default="block")
    parser.add_argument("--footer-params", default="params/resolved/ugm_tmfooter_hv_1.toml",
                        help="the footer's resolved set, whose largest K bounds a section's bit slices")
    args = parser.parse_args()
    try:
        block = read(args.params, args.footer_params)
    except BlockError as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    for path in write(block, args.out):
        print(f"block: wrote {path}")
    print(f"block: {block.words} words by {block.bits} bits, {block.sections} sections of "
          f"{block.words * block.section_bits} bit cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
