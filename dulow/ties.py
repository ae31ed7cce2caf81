"""The tie cells' stated test (part of the post-layout proof, reports/postlayout.md).

dulow_tiehi and dulow_tielo, extracted (build/pex), each drive the inputs of 16 Dulow logic
cells, extracted too (benches/tie_loads.sp: their gate and junction leakage is the DC load,
their input capacitance the node's). The test, at the library VDD:

1. DC (benches/tie_dc.sp, `.op`): at tt, ss, ff, sf, fs and -40, 25, 85 C (15 points) the
   output stays within 1 % of its rail: tiehi V >= 0.99 VDD, tielo V <= 0.01 VDD.
2. Kick (benches/tie_kick.sp, transient): at ss, 25 C a full-swing aggressor edge (0 -> VDD
   and VDD -> 0, 1 ns) coupled through 1 fF onto the output moves it less than VDD/4, and it
   is back within 1 % of its rail (|V - rail| <= 0.01 VDD) within 100 us after the edge.

The benches are `.sp` templates with marked placeholders; `render` fills them in and checks
them (an unknown placeholder, a pin list that does not match the extracted netlist: an error
naming the bench file and line). Decks run in build/postlayout/ties/<case>/.

ngspice's Newton iteration does not converge from its own start on these benches (a few dozen
subthreshold cells whose internal nodes carry fA), and its fallback, the 'Transient op', gives
10 us of transient, not a DC solution; so every operating point starts from a guess solved in
pieces (`nodeset`), and a log showing the fallback is an error, never a result (`converged`).
"""
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import cells, extract, kit, library, spice

BENCHES = kit.REPO / "benches"
OUT = kit.BUILD / "postlayout" / "ties"
TEMPS = (-40, 25, 85)               # deg C
BAND = 0.01                         # of VDD: the DC level and the recovered level
BUMP = 0.25                         # of VDD: the largest move a kick may cause
RECOVERY = 100e-6                   # s: back in the band this long after the edge
CC = 1e-15                          # F: the stated coupling capacitor
KICK_CORNER, KICK_TEMP = "ss", 25
T1, T2, TSTOP = 10e-6, 410e-6, 810e-6   # s: rising edge, falling edge, end (400 us windows)
TEDGE = 1e-9                        # s: the aggressor's edges (faster than any cell: worst case)
TSTEP = 0.5e-6                      # s: the largest time step of the kick transient
COMB_GROUP = 7                      # combinational load cells solved together for the guess
NODE = {"dulow_tiehi": "hi", "dulow_tielo": "lo"}
EDGES = {"r": "0 -> VDD", "f": "VDD -> 0"}


class TieError(RuntimeError):
    pass


def tie_cells() -> list:
    names = [n for n in cells.names() if cells.load(n).kind == "tie"]
    if sorted(names) != sorted(NODE):
        raise TieError(f"tie cells {names}: the benches know {sorted(NODE)}")
    return sorted(names)


def rail(name: str) -> int:
    """1 for a tie-high, 0 for a tie-low (from the recipe's function)."""
    c = cells.load(name)
    f = c.function[c.outputs[0]].strip()
    if f not in ("1", "1'b1", "0", "1'b0"):
        raise TieError(f"{cells.CELLS / name / 'recipe.toml'}: tie function {f!r} is not 0 or 1")
    return 1 if f in ("1", "1'b1") else 0


# ---- templates ---------------------------------------------------------------------------
_PH = re.compile(r"\{([A-Z][A-Z0-9_]*)\}")
_PINS = re.compile(r"\{PINS\s+([^}]*)\}")


def render(template: Path, values: dict, out: Path) -> Path:
    """Fill in `template`'s placeholders ({NAME} from `values`, {PINS PIN=net ...} in the port
    order of the .SUBCKT named at the end of the line, looked up in the files the rendered text
    .includes) and write it to `out` (atomically). Comment lines are copied as they are.
    TieError naming the template's file and line for an unknown placeholder, a pin list that
    does not match, a subcircuit no included file defines."""
    template = Path(template)
    lines = template.read_text().splitlines()
    done, ports = [], {}
    for k, line in enumerate(lines, 1):
        where = f"{template}:{k}"
        if line.lstrip().startswith("*"):
            done.append(line)
            continue

        def simple(m):
            if m.group(1) not in values:
                raise TieError(f"{where}: unknown placeholder {{{m.group(1)}}}")
            return str(values[m.group(1)])
        line = _PH.sub(simple, line)
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m:
            inc = Path(m.group(1))
            if not inc.exists():
                raise TieError(f"{where}: included file {inc} missing")
            ports.update(extract.subckts(inc))
        done.append((k, line))
    result = []
    for item in done:
        if isinstance(item, str):
            result.append(item)
            continue
        k, line = item
        where = f"{template}:{k}"
        m = _PINS.search(line)
        if m:
            sub = line.split()[-1]
            if sub not in ports:
                raise TieError(f"{where}: no included netlist defines {sub}")
            conn = {}
            for tok in m.group(1).split():
                pin, eq, net = tok.partition("=")
                if not eq or not net or pin in conn:
                    raise TieError(f"{where}: bad pin assignment {tok!r}")
                conn[pin] = net
            want = ports[sub]
            if set(conn) != set(want):
                raise TieError(f"{where}: {sub} has ports {' '.join(want)}; the bench connects "
                               f"{' '.join(conn)}")
            line = line[:m.start()] + " ".join(conn[p] for p in want) + line[m.end():]
        if "{" in line or "}" in line:
            raise TieError(f"{where}: unresolved placeholder in {line.strip()!r}")
        result.append(line)
    return kit.write_text(out, "\n".join(result) + "\n")


def _values(wd: Path, corner: str, temp: float, vdd: float, netlists: dict,
            iextra: dict = None) -> dict:
    """Placeholders shared by the benches; renders tie_loads.sp and the nodeset into `wd`."""
    wd = Path(wd)
    loads = render(BENCHES / "tie_loads.sp", {"PEX": extract.PEX}, wd / "tie_loads.sp")
    v = {"CORNER_LIB": spice.lib_lines(corner).strip(), "TEMP": f"{temp:g}", "VDD": f"{vdd:g}",
         "LOADS": loads}
    for name, node in NODE.items():
        path = Path(netlists.get(name, extract.PEX / f"{name}.spice"))
        if not path.exists():
            raise TieError(f"{path}: extracted netlist missing (dulow.extract)")
        v["TIE" + node.upper()] = path
    v["NODESET"] = nodeset(wd, v, vdd, iextra or {})
    return v


# ---- the operating point's initial guess ---------------------------------------------------
_CONV_FAIL = re.compile(r"Transient op|DC solution failed|could not be simulated", re.I)


def converged(log: str) -> bool:
    """ngspice found a DC solution by Newton iteration (possibly after its gmin or source
    stepping), not by its 'Transient op' fallback, whose values are a 10 us transient's."""
    return not _CONV_FAIL.search(log)


def _op_nodes(log: str) -> dict:
    """Node voltages of `print all` after an op (no device-internal or branch vectors)."""
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z0-9_.]+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        out[m.group(1).lower()] = float(m.group(2))
    return out


def _piece(wd: Path, tag: str, head: str, body: list, newton_only: bool = False) -> dict:
    """One piece's operating point: {node: V}, None when ngspice did not converge (or, with
    newton_only, when plain Newton iteration from the nodeset did not: gmin or source stepping
    may land in another state of a flip-flop)."""
    deck = head + "\n".join(body) + "\n.control\nop\nprint all\n.endc\n.end\n"
    try:
        log = spice.run(deck, wd / "pieces", name=tag)
    except spice.SpiceError:
        # ngspice exits with an error when even its transient op fails: no convergence, which
        # the caller handles; any other error stands
        if _CONV_FAIL.search((wd / "pieces" / f"{tag}.log").read_text()):
            return None
        raise
    if not converged(log) or (newton_only and re.search(r"stepping", log, re.I)):
        return None
    return _op_nodes(log)


RELEASE_RAMP = 1e-6                 # s: the tie inputs' and rstb's ramp out of reset
RELEASE_HOLD = 10e-3                # s: held at the bench levels after it (many FO4 at ss, -40 C)


def _release(wd: Path, tag: str, head: str, bench: list, group: dict, names: dict, vdd: float):
    """The flip-flop loads out of reset in a transient: from the reset operating point, the tie
    inputs and rstb ramp to the bench levels in RELEASE_RAMP, then hold for RELEASE_HOLD.
    -> {node: V} at its last point, None when the transient did not run to its end."""
    t0, t1, tend = RELEASE_RAMP, 2 * RELEASE_RAMP, 2 * RELEASE_RAMP + RELEASE_HOLD

    def ramp(level):
        return f"pwl(0 0 {t0:g} 0 {t1:g} {level:g})"
    src = [f"VT{n.upper()} {n}_in 0 {ramp(rail(names[n]) * vdd)}" for n in group]
    src.append(f"VR rstb 0 {ramp(vdd)}")
    raw = f"{tag}.raw"
    deck = (head + "\n".join(bench + src)
            + f"\n.control\nset filetype=binary\ntran {RELEASE_RAMP / 10:g} {tend:g} 0 {RELEASE_HOLD / 200:g}\n"
            f"write {raw}\n.endc\n.end\n")
    try:
        log = spice.run(deck, wd / "pieces", name=tag)
        spice.check_complete(log, str(wd / "pieces" / f"{tag}.cir"))
    except spice.SpiceError:
        return None
    vec = spice.read_raw(wd / "pieces" / raw)
    t = vec.get("time")
    if t is None or t[-1] < tend * (1 - 1e-9):
        return None
    return {k[2:-1]: float(v[-1]) for k, v in vec.items() if k.startswith("v(") and k.endswith(")")}


def _nodeset_lines(guess: dict) -> list:
    return [f".nodeset v({k})={x:.9g}" for k, x in sorted(guess.items())]


def nodeset(wd: Path, v: dict, vdd: float, iextra: dict) -> Path:
    """The operating point's initial guess, written as .nodeset lines to wd/nodeset.sp.

    Pieces, each its own ngspice run, their tie inputs on ideal sources: the tie cells alone
    (with the extra load, if any); each load's combinational cells in groups of COMB_GROUP
    (split in two when ngspice does not converge on one); the flip-flops of both loads
    together, first in reset (tie inputs and rstb at 0: every node determined), then released
    to the bench levels by a transient (_release: a 1 us ramp, then 10 ms held) and plain Newton
    iteration from its last point (if they do not converge together, one at a time). So the
    flip-flops hold Q = 0, the state after a reset, instead of the metastable midpoint Newton
    finds from ngspice's own start; a flip-flop that lost its state on the way is an error."""
    wd = Path(wd)
    loads_text = Path(v["LOADS"]).read_text()
    head = (f"* dulow tie bench: pieces for the initial guess\n{v['CORNER_LIB']}\n"
            f".temp {v['TEMP']}\n")
    # the tie cells alone
    body = [f".include {v['TIEHI']}", f".include {v['TIELO']}", f"VDD vdd 0 {vdd:g}"]
    for name, node in NODE.items():
        path = Path(v["TIE" + node.upper()])
        ports = extract.subckts(path).get(name)
        if ports is None:
            raise TieError(f"{path}: no .SUBCKT {name}")
        conn = {"VDD": "vdd", "VSS": "0", cells.load(name).outputs[0]: node}
        if set(ports) != set(conn):
            raise TieError(f"{path}: {name} ports {ports}, expected {sorted(conn)}")
        body.append(f"XTIE{node.upper()} {' '.join(conn[p] for p in ports)} {name}")
        i = iextra.get(name, 0.0)
        body.append(f"IEX{node.upper()} {node} 0 {i:g}" if rail(name)
                    else f"IEX{node.upper()} vdd {node} {i:g}")
    guess = _piece(wd, "ties", head, body)
    if guess is None:
        raise TieError(f"{wd / 'pieces' / 'ties.log'}: no DC solution for the tie cells alone")
    guess = {k: x for k, x in guess.items() if k in NODE.values() or k.startswith("xtie")}
    for node in NODE.values():
        guess[f"{node}_in"] = guess[node]
    # the loads: the combinational cells of each tie's load in a group (split in two when
    # ngspice does not converge on it), the flip-flops of both together, first in reset, then
    # released step by step (one at a time if they do not converge together)
    names = {node: name for name, node in NODE.items()}
    todo = []
    seq = {}
    for name, node in NODE.items():
        m = re.search(rf"^\.subckt tie{node}_load .*?^\.ends", loads_text, re.M | re.S)
        if not m:
            raise TieError(f"{v['LOADS']}: no .subckt tie{node}_load")
        insts = re.findall(r"^(X\S+)[ \t].*[ \t](\S+)[ \t]*$", m.group(0), re.M)
        comb = [x for x, c in insts if cells.load(c).kind != "seq"]
        todo += [({node: comb[k:k + COMB_GROUP]}, False) for k in range(0, len(comb), COMB_GROUP)]
        seq[node] = [x for x, c in insts if cells.load(c).kind == "seq"]
    todo.append(({n: x for n, x in seq.items() if x}, True))
    while todo:
        group, held = todo.pop(0)
        group = {n: x for n, x in group.items() if x}
        if not group:
            continue
        tag = "_".join(f"{n}_{x[0]}_{x[-1]}" for n, x in group.items()).lower()
        out, inside = [], None
        for line in loads_text.splitlines():     # the loads with this group's instances only
            m = re.match(r"\.subckt tie(\w+)_load\b", line)
            if m:
                inside = m.group(1)
            elif line.startswith(".ends"):
                inside = None
            elif inside and line[:1] == "X" and line.split()[0] not in group.get(inside, ()):
                line = "*" + line
            out.append(line)
        sub_loads = wd / "pieces" / f"{tag}.sp"
        sub_loads.parent.mkdir(parents=True, exist_ok=True)
        sub_loads.write_text("\n".join(out) + "\n")
        bench = [f".include {sub_loads}", f"VDD vdd 0 {vdd:g}"]
        bench += [f"XL{n.upper()} {n}_in vdd rstb tie{n}_load" for n in group]

        def levels(f):       # the tie inputs and rstb at f of their bench levels (0: reset)
            return ([f"VT{n.upper()} {n}_in 0 {f * rail(names[n]) * vdd:g}" for n in group]
                    + [f"VR rstb 0 {f * vdd:g}"])

        def mine(r):
            return {k: x for k, x in r.items() if k.split(".")[0] in {f"xl{n}" for n in group}}
        got = None
        if held:
            reset = _piece(wd, tag + "_reset", head, bench + levels(0.0))
            # out of reset as a circuit leaves it: the tie inputs and rstb ramp from the reset
            # levels to the bench levels in a transient that starts from the reset state, then
            # plain Newton iteration from the transient's last point. A release in DC steps is
            # no way out of reset: at a mid-rail RESET_B the reset state can stop being a DC
            # solution (measured: dulow_dfrbp_1 with D = 1, CLK = 0 at tt, 85 C, 0.30 V flipped
            # to Q = 1 at RESET_B = 0.17 V), which a real edge passes in microseconds
            got = None
            if reset is not None:
                end = _release(wd, tag + "_release", head, bench, group, names, vdd)
                got = _piece(wd, tag + "_held", head, bench + levels(1.0) + _nodeset_lines(mine(end)),
                             newton_only=True) if end is not None else None
            if got is not None:
                flipped = [k for k in mine(got) if re.fullmatch(r"xl\w+\.[yz]\d+", k)
                           and abs(got[k] - reset[k]) > vdd / 2]
                if flipped:
                    raise TieError(f"{wd / 'pieces' / tag}_*.log: flip-flops lost their reset "
                                   f"state ({', '.join(flipped)})")
        else:
            got = _piece(wd, tag, head, bench + levels(1.0))
        if got is not None:
            guess.update(mine(got))
            continue
        insts = [(n, x) for n, xs in group.items() for x in xs]
        if len(insts) == 1:
            raise TieError(f"{wd / 'pieces' / tag}*.log: no DC solution for {insts[0][1]} of "
                           f"tie{insts[0][0]}_load alone" + (" (out of reset)" if held else ""))
        if held:
            todo[:0] = [({n: [x]}, True) for n, x in insts]
        else:
            (n, xs), = group.items()
            todo[:0] = [({n: xs[:len(xs) // 2]}, False), ({n: xs[len(xs) // 2:]}, False)]
    out = wd / "nodeset.sp"
    out.write_text(f"* initial guess of the operating point (dulow/ties.py nodeset): "
                   f"{len(guess)} nodes\n" + "\n".join(_nodeset_lines(guess)) + "\n")
    return out


def check_states(log: str, nodeset_file: Path, vdd: float, where: Path):
    """The load cells' outputs in the bench's operating point are the logic levels of the
    initial guess (a flip-flop that lost its state, or an output that left its level by half a
    VDD, is an error: the bench would not be the stated one)."""
    got = _op_nodes(log)
    bad = []
    for m in re.finditer(r"^\.nodeset v\((xl(?:hi|lo)\.[yz]\d+)\)=(\S+)", nodeset_file.read_text(), re.M):
        k, want = m.group(1), float(m.group(2))
        if k not in got:
            raise TieError(f"{where}: no value for {k} in the operating point")
        if abs(got[k] - want) > vdd / 2:
            bad.append(f"{k} {got[k]:.4g} V (guess {want:.4g} V)")
    if bad:
        raise TieError(f"{where}: load outputs left their stated levels: {', '.join(bad)}")


# ---- DC ------------------------------------------------------------------------------------
@dataclass
class DC:
    cell: str
    corner: str
    temp: float
    vdd: float
    v: float                # V, the tie output
    i_load: float           # A, into the 16 cell inputs (from the tie output)
    iextra: float = 0.0     # A, the extra DC load (0 in the stated test)

    @property
    def deviation(self) -> float:
        """|V - rail|, V."""
        return abs(self.v - rail(self.cell) * self.vdd)

    @property
    def ok(self) -> bool:
        if rail(self.cell):
            return self.v >= (1 - BAND) * self.vdd
        return self.v <= BAND * self.vdd

    def reason(self) -> str:
        """'' when it passes; else which limit, which cell, which corner."""
        if self.ok:
            return ""
        lim = (f"V = {self.v * 1e3:.3f} mV < 0.99 VDD = {(1 - BAND) * self.vdd * 1e3:.3f} mV"
               if rail(self.cell) else
               f"V = {self.v * 1e3:.3f} mV > 0.01 VDD = {BAND * self.vdd * 1e3:.3f} mV")
        return f"{self.cell} {self.corner} {self.temp:g} C: 1 % band: {lim}"


def dc_one(corner: str, temp: float, vdd: float = None, netlists: dict = None,
           iextra: dict = None, wd: Path = None) -> dict:
    """tie_dc.sp at one corner and temperature: {cell: DC}. netlists: {cell: path} instead of
    build/pex (a damaged copy); iextra: {cell: A} extra DC load."""
    vdd = library.VDD if vdd is None else vdd
    netlists, iextra = netlists or {}, iextra or {}
    wd = Path(wd) if wd else OUT / f"dc_{corner}_{temp:g}C"
    v = _values(wd, corner, temp, vdd, netlists, iextra)
    for name, node in NODE.items():
        v["IEXTRA_" + node.upper()] = f"{iextra.get(name, 0.0):g}"
    deck = render(BENCHES / "tie_dc.sp", v, wd / "tie_dc.sp").read_text()
    log = spice.run(deck, wd, name="tie_dc")
    if not converged(log):
        raise TieError(f"{wd / 'tie_dc.log'}: the operating point did not converge (ngspice fell "
                       f"back to its transient op): no DC result at {corner}, {temp:g} C")
    vals = {m.group(1).lower(): float(m.group(2)) for m in
            re.finditer(r"^\s*(v\([^)]+\)|i\([^)]+\))\s*=\s*([-+0-9.eE]+)", log, re.M)}
    check_states(log, Path(v["NODESET"]), vdd, wd / "tie_dc.log")
    out = {}
    for name, node in NODE.items():
        try:
            out[name] = DC(name, corner, temp, vdd, vals[f"v({node})"], vals[f"i(vm{node})"],
                           iextra.get(name, 0.0))
        except KeyError as e:
            raise TieError(f"{wd / 'tie_dc.log'}: no {e} in the operating point") from None
    return out


# ---- kick ----------------------------------------------------------------------------------
@dataclass
class Kick:
    cell: str
    edge: str               # 'r' (0 -> VDD) or 'f' (VDD -> 0)
    corner: str
    temp: float
    vdd: float
    cc: float               # F
    pre: float              # V, before the edge
    vmax: float
    vmin: float
    end: float              # V, at the end of the window
    recovery: float         # s after the edge; None: not back in the band within the window
    window: float           # s

    @property
    def bump(self) -> float:
        """The largest move from the level before the edge, V."""
        return max(self.vmax - self.pre, self.pre - self.vmin)

    @property
    def bump_ok(self) -> bool:
        return self.bump < BUMP * self.vdd

    @property
    def recovery_ok(self) -> bool:
        return self.recovery is not None and self.recovery <= RECOVERY

    @property
    def ok(self) -> bool:
        return self.bump_ok and self.recovery_ok

    def reasons(self) -> list:
        """Each failed limit, naming it, the cell, the corner and the edge."""
        at = f"{self.cell} {self.corner} {self.temp:g} C, {EDGES[self.edge]} edge through {self.cc * 1e15:g} fF"
        r = []
        if not self.bump_ok:
            r.append(f"{at}: VDD/4 bump: moved {self.bump * 1e3:.2f} mV >= "
                     f"{BUMP * self.vdd * 1e3:.2f} mV")
        if not self.recovery_ok:
            got = ("not back within the window" if self.recovery is None
                   else f"back after {self.recovery * 1e6:.1f} us")
            r.append(f"{at}: 100 us recovery: {got} (limit {RECOVERY * 1e6:.0f} us, "
                     f"1 % band)")
        return r


def kick(corner: str = KICK_CORNER, temp: float = KICK_TEMP, vdd: float = None,
         cc: dict = None, netlists: dict = None, wd: Path = None) -> dict:
    """tie_kick.sp: {(cell, edge): Kick}. cc: {cell: F} instead of 1 fF; netlists as dc_one."""
    vdd = library.VDD if vdd is None else vdd
    cc, netlists = cc or {}, netlists or {}
    wd = Path(wd) if wd else OUT / f"kick_{corner}_{temp:g}C"
    v = _values(wd, corner, temp, vdd, netlists)
    v.update({"T1": f"{T1:g}", "T2": f"{T2:g}", "TSTOP": f"{TSTOP:g}", "TSTEP": f"{TSTEP:g}",
              "T1_END": f"{T1 + TEDGE:g}", "T2_END": f"{T2 + TEDGE:g}"})
    for name, node in NODE.items():
        r = rail(name) * vdd
        v[f"CC_{node.upper()}"] = f"{cc.get(name, CC):g}"
        v[f"VLO_{node.upper()}"] = f"{r - BAND * vdd:.6g}"
        v[f"VHI_{node.upper()}"] = f"{r + BAND * vdd:.6g}"
    deck = render(BENCHES / "tie_kick.sp", v, wd / "tie_kick.sp").read_text()
    log = spice.run(deck, wd, name="tie_kick")
    if not converged(log):
        raise TieError(f"{wd / 'tie_kick.log'}: the initial operating point did not converge "
                       f"(ngspice fell back to its transient op) at {corner}, {temp:g} C")
    m = spice.measures(log)
    out = {}
    for name, node in NODE.items():
        r = rail(name) * vdd
        for e, (t0, t1) in (("r", (T1, T2)), ("f", (T2, TSTOP))):
            def get(q):
                key = f"{node}_{q}_{e}"
                if key not in m:
                    raise TieError(f"{wd / 'tie_kick.log'}: measure {key} failed")
                return m[key]
            pre, vmax, vmin, end = get("pre"), get("max"), get("min"), get("end")
            cross = [m[k] for k in (f"{node}_dn_{e}", f"{node}_up_{e}") if k in m]
            if abs(end - r) > BAND * vdd:
                rec = None                  # still outside the band at the end of the window
            elif cross:
                rec = max(cross) - t0       # the last entry into the band
            elif max(abs(vmax - r), abs(vmin - r)) <= BAND * vdd:
                rec = 0.0                   # never left the band
            else:
                raise TieError(f"{wd / 'tie_kick.log'}: {node} left the 1 % band after the "
                               f"{EDGES[e]} edge but no band crossing was measured")
            out[(name, e)] = Kick(name, e, corner, temp, vdd, cc.get(name, CC), pre, vmax,
                                  vmin, end, rec, t1 - t0)
    return out


def run_all(jobs: int = 2) -> dict:
    """The stated test: what the post-layout build keeps (results.pkl['ties']). The kick and
    the 15 DC points run `jobs` decks at a time (one ngspice thread each)."""
    tie_cells()
    points = [(c, t) for c in spice.CORNERS for t in TEMPS]
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        k = ex.submit(kick)
        dcs = [ex.submit(dc_one, c, t) for c, t in points]
        dc = {(name, c, t): d for (c, t), f in zip(points, dcs) for name, d in f.result().items()}
        return {"dc": dc, "kick": k.result(), "vdd": library.VDD, "corners": spice.CORNERS,
                "temps": TEMPS, "loads": loads()}


def loads() -> dict:
    """{tie cell: [(cell, tied pins, the other inputs' levels)]} as benches/tie_loads.sp has them."""
    text = (BENCHES / "tie_loads.sp").read_text()
    out = {}
    for name, node in NODE.items():
        m = re.search(rf"^\.subckt tie{node}_load .*?^\.ends", text, re.M | re.S)
        rows = []
        for pins, cell in re.findall(r"^X\S+\s+\{PINS\s+([^}]*)\}\s+(\S+)", m.group(0), re.M):
            conn = dict(t.split("=", 1) for t in pins.split())
            c = cells.load(cell)
            tied = [p for p in c.inputs if conn.get(p) == "tie"]
            other = {p: {"0": "0", "vdd": "1", "rstb": "1"}[conn[p]] for p in c.inputs
                     if conn.get(p) != "tie"}
            rows.append((cell, tied, other))
        out[name] = rows
    return out


# ---- damaged copies ------------------------------------------------------------------------
def weaken(name: str, factor: float, out: Path, src: Path = None) -> Path:
    """A damaged copy of the tie's extracted netlist: its driving device (the MOS with the output
    on its drain or source: tiehi's PMOS, tielo's NMOS) gets m = 1/factor, i.e. every current
    and capacitance of that device `factor` times smaller. The subcircuit keeps its name."""
    src = Path(src) if src else extract.PEX / f"{name}.spice"
    c = cells.load(name)
    o = c.outputs[0]
    model = "sg13_lv_pmos" if rail(name) else "sg13_lv_nmos"
    lines = re.sub(r"\n\+", " ", src.read_text()).splitlines()
    hits = []
    for k, line in enumerate(lines):
        t = line.split()
        if t and t[0].upper().startswith("X") and model in t and t.index(model) == 5 \
                and o in (t[1], t[3]):
            if re.search(r"\bm=", line, re.I):
                raise TieError(f"{src}:{k + 1}: driving device already has m=")
            lines[k] = f"{line} m={1 / factor:.6g}"
            hits.append(k)
    if len(hits) != 1:
        raise TieError(f"{src}: {len(hits)} {model} devices drive {o}; expected one")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* damaged copy of {src.name}: driving device m = 1/{factor:g}\n"
                   + "\n".join(lines) + "\n")
    return out
