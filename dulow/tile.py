"""The tiler (brief M1): an N-bit running-sum accumulator macro `dulow_acc<N>` of Dulow cells.

    python -m dulow.tile --bits 16            # netlists + layout + LEF
    python -m dulow.tile --bits 16 --netlist-only

Function: on each rising clk, sum <= sum + x (mod 2^N); rst_n (active low, asynchronous) clears sum.
Ports: clk, rst_n, x[N-1:0], sum[N-1:0], VDD, VSS.

Structure (one bit slice per standard-cell row, see `Design` below):
  slice i   = FA (A=sum[i], B=x[i], CI=carry i, CO=carry i+1, S=d_i) + DFF (D=d_i, Q=sum[i]);
              carry 0 is tied to VSS; carry out of the top slice and Q_N are left open.
  clock     = clk -> one buffer per group of `group` slices -> their CLK pins;
  reset     = rst_n -> one buffer per group -> their RESET_B pins.

Outputs (for --bits 16):
  macro/dulow_acc16_gl.v   gate-level netlist of the Dulow cells the tiler places
  macro/dulow_acc16.v      behavioural model
  macro/dulow_acc16.cdl    LVS schematic written from the same netlist (with the cells' CDL)
  macro/dulow_acc16.lef    abstract (CLASS BLOCK)
  build/macro/dulow_acc16.gds
"""
import argparse
import re
import time
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .kit import REPO, BUILD

MACRO_DIR = REPO / "macro"


class TileError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------
# The cells the tiler uses, and the roles of their pins.
@dataclass
class Lib:
    fa: str = "dulow_fa_1"
    ff: str = "dulow_dfrbp_1"
    buf: str = "dulow_buf_2"
    # role -> pin name on the cell
    fa_pins: dict = field(default_factory=lambda: dict(A="A", B="B", CI="CI", CO="CO", S="S"))
    ff_pins: dict = field(default_factory=lambda: dict(D="D", CLK="CLK", RB="RESET_B", Q="Q", QN="Q_N"))
    buf_pins: dict = field(default_factory=lambda: dict(A="A", X="X"))
    power: tuple = ("VDD", "VSS")

    def cells(self):
        return (self.fa, self.ff, self.buf)


# ---------------------------------------------------------------------------------------------
# Netlist: instances with named connections; a net named "VSS" is the ground tie.
@dataclass
class Inst:
    name: str
    cell: str
    conns: dict          # pin -> net (None: left open)
    row: int = 0         # placement hints for the tiler
    slot: str = ""


@dataclass
class Netlist:
    name: str
    bits: int
    group: int
    insts: list

    @property
    def ngroups(self):
        return (self.bits + self.group - 1) // self.group

    def ports(self):
        return (["clk", "rst_n"] + [f"x[{i}]" for i in range(self.bits)]
                + [f"sum[{i}]" for i in range(self.bits)] + ["VDD", "VSS"])


def build_netlist(bits: int, group: int = 4, lib: Lib = None) -> Netlist:
    if bits < 2:
        raise TileError(f"--bits must be at least 2, got {bits}")
    if group < 1:
        raise TileError(f"--group must be at least 1, got {group}")
    lib = lib or Lib()
    fp, dp, bp = lib.fa_pins, lib.ff_pins, lib.buf_pins
    insts = []
    ng = (bits + group - 1) // group
    if 2 * ng > bits:
        raise TileError(f"--group {group}: {ng} clock + {ng} reset buffers do not fit in the "
                        f"{bits} row slots (one buffer per row); use a larger group")
    free = list(range(bits))
    for g in range(ng):
        for kind, src in (("clk", "clk"), ("rst", "rst_n")):
            # the free slot nearest the group's first row (ties: upwards)
            row = min(free, key=lambda r: (abs(r - g * group), -r))
            free.remove(row)
            insts.append(Inst(f"{kind}buf_{g}", lib.buf, {bp["A"]: src, bp["X"]: f"{kind}_g{g}"},
                              row=row, slot=f"{kind}buf"))
    for i in range(bits):
        g = i // group
        insts.append(Inst(f"s{i}_fa", lib.fa, {
            fp["A"]: f"sum[{i}]", fp["B"]: f"x[{i}]",
            fp["CI"]: "VSS" if i == 0 else f"c{i}",
            fp["CO"]: f"c{i + 1}" if i < bits - 1 else None,
            fp["S"]: f"d{i}"}, row=i, slot="fa"))
        insts.append(Inst(f"s{i}_ff", lib.ff, {
            dp["D"]: f"d{i}", dp["CLK"]: f"clk_g{g}", dp["RB"]: f"rst_g{g}",
            dp["Q"]: f"sum[{i}]", dp["QN"]: None}, row=i, slot="ff"))
    return Netlist(f"dulow_acc{bits}", bits, group, insts)


def _natural(s):
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", s)]


def _vnet(net, bits):
    if net is None:
        return ""
    if net == "VSS":
        return "1'b0"
    return net


def write_gl_verilog(nl: Netlist, path: Path):
    n = nl.bits
    out = [f"// {nl.name}: gate-level netlist of the Dulow cells placed by dulow.tile (generated, do not edit)",
           f"// sum <= sum + x (mod 2^{n}) on rising clk; rst_n low clears sum asynchronously.",
           "`timescale 1ns/1ps",
           f"module {nl.name} (",
           "`ifdef USE_POWER_PINS",
           "    inout VDD,",
           "    inout VSS,",
           "`endif",
           "    input clk,",
           "    input rst_n,",
           f"    input [{n - 1}:0] x,",
           f"    output [{n - 1}:0] sum",
           ");"]
    nets = sorted({v for ins in nl.insts for v in ins.conns.values()
                   if v and v not in ("clk", "rst_n", "VSS") and not v.startswith(("x[", "sum["))}, key=_natural)
    for w in nets:
        out.append(f"  wire {w};")
    for ins in nl.insts:
        conns = [f".{p}({_vnet(v, n)})" for p, v in ins.conns.items()]
        out.append(f"  {ins.cell} {ins.name} (")
        out.append("`ifdef USE_POWER_PINS")
        out.append("    .VDD(VDD), .VSS(VSS),")
        out.append("`endif")
        out.append("    " + ", ".join(conns) + ");")
    out.append("endmodule")
    _write(path, "\n".join(out) + "\n")


def write_behavioural(nl: Netlist, path: Path):
    n = nl.bits
    text = f"""// {nl.name}: behavioural model (generated by dulow.tile, do not edit)
// On each rising clk: sum <= sum + x (mod 2^N). rst_n low clears sum asynchronously.
`timescale 1ns/1ps
module {nl.name} #(parameter N = {n}) (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input clk,
    input rst_n,
    input [N-1:0] x,
    output reg [N-1:0] sum
);
  always @(posedge clk or negedge rst_n)
    if (!rst_n) sum <= {{N{{1'b0}}}};
    else        sum <= sum + x;
endmodule
"""
    _write(path, text)


def _cdl_net(net, open_names, ins, pin):
    if net is None:
        nm = f"nc_{ins.name}_{pin}"
        open_names.append(nm)
        return nm
    return net


def cdl_text(nl: Netlist, cell_cdl: list, lib: Lib = None) -> str:
    """LVS schematic from the netlist (not from layout): the cells' subcircuits, then the macro."""
    from . import cells as cellsmod
    lib = lib or Lib()
    subs, texts = {}, []
    for f in cell_cdl:
        f = Path(f)
        got = cellsmod.parse_cdl(f)
        for name in lib.cells():
            if name in got and name not in subs:
                subs[name] = got[name]
                texts.append((f, name))
    missing = [c for c in lib.cells() if c not in subs]
    if missing:
        raise TileError(f"no .SUBCKT for {missing} in {[str(f) for f in cell_cdl]}")
    out = [f"* {nl.name}: LVS schematic written by dulow.tile from the gate-level netlist"]
    for f, name in texts:
        out.append(_extract_subckt(f, name))
    out.append(f".SUBCKT {nl.name} " + " ".join(nl.ports()))
    for ins in nl.insts:
        sub = subs[ins.cell]
        nets = []
        opens = []
        for p in sub.pins:
            if p in lib.power:
                nets.append(p)
            elif p in ins.conns:
                nets.append(_cdl_net(ins.conns[p], opens, ins, p))
            else:
                raise TileError(f"{sub.cdl}: {ins.cell} pin {p} has no role in the tiler")
        for p in ins.conns:
            if p not in sub.pins:
                raise TileError(f"{sub.cdl}: {ins.cell} has no pin {p} (pins: {sub.pins})")
        out.append(f"X{ins.name} " + " ".join(nets) + f" {ins.cell}")
    out.append(".ENDS")
    return "\n".join(out) + "\n"


def _extract_subckt(path: Path, name: str) -> str:
    lines, keep = [], False
    for line in Path(path).read_text().splitlines():
        tok = line.split()
        if tok and tok[0].upper() == ".SUBCKT" and len(tok) > 1 and tok[1] == name:
            keep = True
        if keep:
            lines.append(line)
            if tok and tok[0].upper() == ".ENDS":
                break
    return "\n".join(lines)


def _write(path: Path, text: str):
    """Write atomically: a failed run leaves the previous file (or nothing), never half a file."""
    path = Path(path)
    if path.exists() and path.read_text() == text:
        return                      # unchanged: keep the time stamp (make)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


# ---------------------------------------------------------------------------------------------
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="dulow tile", description=__doc__.split("\n")[0])
    ap.add_argument("--bits", type=int, default=16)
    ap.add_argument("--group", type=int, default=4, help="slices per clock/reset buffer")
    ap.add_argument("--macro-dir", type=Path, default=MACRO_DIR)
    ap.add_argument("--gds-dir", type=Path, default=BUILD / "gds", help="cell GDS (<cell>.gds)")
    ap.add_argument("--cdl", type=Path, nargs="*", default=None,
                    help="CDL files with the cells' subcircuits (default: lib/cdl/dulow.cdl or cells/*/*.cdl)")
    ap.add_argument("--out-gds", type=Path, default=None)
    ap.add_argument("--netlist-only", action="store_true", help="write the two Verilog views only")
    ap.add_argument("--label-nets", action="store_true",
                    help="name the internal nets on Metal3 (for an extraction that probes them)")
    a = ap.parse_args(argv)
    from . import tile_layout
    try:
        nl = build_netlist(a.bits, a.group)
        write_gl_verilog(nl, a.macro_dir / f"{nl.name}_gl.v")
        write_behavioural(nl, a.macro_dir / f"{nl.name}.v")
        if a.netlist_only:
            return 0
        lib = Lib()
        # everything is made in memory first: a failure leaves the previous views untouched
        cdl = cdl_text(nl, a.cdl or default_cdl(lib), lib)
        t = time.time()
        ly, lef = tile_layout.build(nl, lib, a.gds_dir, label_nets=a.label_nets)
        gds = a.out_gds or BUILD / "macro" / f"{nl.name}.gds"
        tile_layout.write_gds(ly, gds)
        _write(a.macro_dir / f"{nl.name}.cdl", cdl)
        _write(a.macro_dir / f"{nl.name}.lef", lef)
        print(f"dulow tile: {nl.name} -> {gds}, {a.macro_dir}/{nl.name}.{{lef,cdl,v}} "
              f"({time.time() - t:.1f} s)")
    except (TileError, tile_layout.LayoutError, OSError) as e:
        print(f"dulow tile: error: {e}", file=sys.stderr)
        return 1
    return 0


def default_cdl(lib: Lib) -> list:
    one = REPO / "lib" / "cdl" / "dulow.cdl"
    if one.exists():
        return [one]
    files = [REPO / "cells" / c / f"{c}.cdl" for c in lib.cells()]
    missing = [str(f) for f in files if not f.exists()]
    if missing:
        raise TileError(f"cell CDL missing: {missing} (lib/cdl/dulow.cdl not built either)")
    return files


if __name__ == "__main__":
    sys.exit(main())
