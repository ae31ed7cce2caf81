"""lib/doc/<cell>.md: one page per cell, from the tt characterisation, with the nearest
sg13g2_stdcell cell simulated by us (the kit's netlist libs.ref/sg13g2_stdcell/spice) at the
library VDD and at 1.2 V, with the same bench as our cells."""
import concurrent.futures as cf
import re
import tempfile
from pathlib import Path

from .. import cells as cellsmod
from .. import characterise as ch
from .. import kit, library
from . import cell_area, cell_width, states
from .liberty import fmt, liberty_tables

KIT_VDD = 1.2


def operating_range() -> str:
    """The temperature range of the library at its VDD (reports/supply.md, brief S2, M6)."""
    temps = ", ".join(f"{t} C" for t in library.TEMPS)
    hold = (f"from {library.TEMP_1KHZ_SS} C up" if library.TEMP_1KHZ_SS is not None
            else "at no temperature of the range")
    return (f"Operating range: VDD {library.VDD:g} V; Liberty at tt, ss and ff at {temps} "
            f"(`lib/lib/`). At ss a depth-250 chain of these cells runs at 1 kHz {hold} "
            f"(the supply rule on the extracted dulow_inv_1, reports/supply.md); colder, at ss, "
            f"it needs a lower clock.")
KIT_SLEW_US = 1e-4          # 0.1 ns
KIT_LOAD_FF = 5.0
ALIAS = {"aoi21": "a21oi", "oai21": "o21ai", "tie": "tiehi", "fill": "fill", "tg": None}


def _kit_subckts() -> dict:
    out = {}
    for line in kit.stdcell("spice", "sg13g2_stdcell.spice").read_text().splitlines():
        t = line.split()
        if t and t[0].lower() == ".subckt":
            out[t[1]] = t[2:]
    return out


def _kit_functions() -> dict:
    """Output functions per kit cell from the kit's typical Liberty (pin groups with function)."""
    text = kit.stdcell("lib", "sg13g2_stdcell_typ_1p20V_25C.lib").read_text()
    out, cur, pin = {}, None, None
    for line in text.splitlines():
        m = re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line)
        if m:
            cur = m.group(1)
            out[cur] = {}
            continue
        m = re.match(r"\s*pin\s*\(\s*\"?(\w+)\"?\s*\)", line)
        if m:
            pin = m.group(1)
            continue
        m = re.match(r'\s*function\s*:\s*"([^"]*)"', line)
        if m and cur and pin:
            out[cur][pin] = m.group(1)
    return out


def nearest_kit(cell, subckts) -> str:
    base = cell.name.removeprefix(library.NAME + "_")
    parts = base.split("_")
    word = ALIAS.get(parts[0], parts[0])
    drive = parts[1] if len(parts) > 1 and parts[1].isdigit() else "1"
    for cand in (f"sg13g2_{word}_{drive}", f"sg13g2_{word}_1", f"sg13g2_{word}", f"sg13g2_{word}hi"):
        if cand in subckts:
            return cand
    return None


def simulate_kit(kit_cells: list, vdd: float, slew: float, load: float, period: float,
                 workdir: Path, step: float = None) -> dict:
    """First arc (middle point) and leakage of each kit cell at vdd. -> {name: {...}}."""
    subckts, funcs = _kit_subckts(), _kit_functions()
    cells, insts, leaks, res = {}, [], [], {}
    for n in kit_cells:
        f = {o: e for o, e in funcs.get(n, {}).items()}
        c = cellsmod.Cell(n, subckts[n], recipe={"kind": "logic" if f else "fill", "function": f})
        cells[n] = c
        try:
            arcs = ch.arcs_of(c)
        except ch.CharError:       # sequential kit cell (function of internal state)
            res[n] = {}
            continue
        if arcs:
            a = arcs[0]
            a.key = len(insts)
            insts.append(ch.Inst(f"k{a.key}", a, 0, 0))
            res[n] = {"arc": a}
        else:
            res[n] = {}
        if c.inputs or f:
            leaks += [(n, st) for st in states(c.inputs)]
    name = f"kit_{str(vdd).replace('.', 'p')}"
    deck = ch.build_deck("tt", cells, insts, leaks, [slew], [load], period,
                         f"kit cells at {vdd} V", vdd=vdd, subckts=".include sg13g2_stdcell.spice\n",
                         step=step, raw=f"{name}.raw")
    m = ch.run_deck(deck, workdir, name)
    # delays from the waveforms, as the characteriser measures its own cells
    m.update(ch.wave_measures(Path(workdir) / name / f"{name}.raw", insts, vdd, period))
    for n, r in res.items():
        if "arc" in r:
            k = f"k{r['arc'].key}"
            r["delay"] = (m[f"da_{k}"] * 1e6, m[f"db_{k}"] * 1e6)
        lk = [-m[ch.leak_key(cells[n], st)] * vdd * 1e12 for st in states(cells[n].inputs)] \
            if (n, next(states(cells[n].inputs))) in leaks else []
        r["leak"] = sum(lk) / len(lk) if lk else None
    return res


def _us(x):
    return f"{fmt(x)} us" if x >= 0.01 else f"{fmt(x * 1000)} ns"


def page(n, c, r, kitres, kit_name, period_energy_load) -> str:
    cell = c["cell"]
    v, slews, loads = r["vdd"], r["slews"], r["loads"]
    i, j = len(slews) // 2, len(loads) // 2
    L = [f"# {n}", "", f"{cell.kind} cell, {library.NAME} library, IHP SG13G2 (lv devices). "
         f"Characterised at tt, VDD {v:g} V, {r['temp']} C ({c['netlist']} netlist).", "",
         operating_range(), ""]
    if cell.function:
        L += ["| output | function |", "|---|---|"] + [f"| {o} | `{e}` |" for o, e in cell.function.items()] + [""]
    L += [f"Size {fmt(cell_width(cell))} um x {library.ROW_HEIGHT} um, area {fmt(cell_area(cell))} um^2; "
          f"{len(cell.mos)} transistors.", "", "## Pins", "", "| pin | direction | capacitance (fF) |",
          "|---|---|---:|"]
    for p in cell.inputs:
        cr, cf_ = c["caps"].get(p, (None, None))
        L.append(f"| {p} | input | {fmt((cr + cf_) / 2) if cr is not None else '-'} |")
    for p in cell.outputs:
        L.append(f"| {p} | output | - |")
    L += ["| VDD, VSS | supply | - |", ""]
    if c["arcs"]:
        L += [f"## Timing at input transition {_us(slews[i])}, load {fmt(loads[j])} fF", "",
              "| arc | when | sense | rise delay | fall delay | rise transition | fall transition | "
              "internal energy rise/fall (fJ) |", "|---|---|---|---:|---:|---:|---:|---:|"]
        for a in c["arcs"]:
            t = liberty_tables(a)
            L.append(f"| {a.inp} -> {a.out} | {a.when or '-'} | {a.sense.split('_')[0]} | "
                     f"{_us(t['cell_rise'][i][j])} | {_us(t['cell_fall'][i][j])} | "
                     f"{_us(t['rise_transition'][i][j])} | {_us(t['fall_transition'][i][j])} | "
                     f"{fmt(t['rise_power'][i][j])} / {fmt(t['fall_power'][i][j])} |")
        L.append("")
    if c["leakage"]:
        L += ["## Leakage (tt)", "", "| state | leakage (pW) |", "|---|---:|"]
        L += [f"| {w or 'any'} | {fmt(x)} |" for w, x in c["leakage"]]
        avg = sum(x for _, x in c["leakage"]) / len(c["leakage"])
        L += [f"| mean | {fmt(avg)} |", ""]
        e_leak = avg * 1e-12 * 1e-3 * 1e15      # fJ per 1 ms
        if c["arcs"]:
            a = c["arcs"][0]
            t = liberty_tables(a)
            e_sw = t["rise_power"][i][j] + t["fall_power"][i][j] + loads[j] * v * v
            L += [f"Energy per cycle at 1 kHz (output {a.out} toggling up and down once via {a.inp}, "
                  f"load {fmt(loads[j])} fF): leakage {fmt(e_leak)} fJ + switching {fmt(e_sw)} fJ = "
                  f"{fmt(e_leak + e_sw)} fJ.", ""]
        else:
            L += [f"Energy per cycle at 1 kHz (leakage only): {fmt(e_leak)} fJ.", ""]
    L += ["## Nearest sg13g2_stdcell cell", ""]
    if not kit_name:
        L += ["No counterpart in sg13g2_stdcell.", ""]
    else:
        L += [f"`{kit_name}`, simulated by us from the kit netlist with the same bench "
              "(first arc; mean leakage over all input states):", "",
              "| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |",
              "|---|---:|---:|---:|---:|---:|---:|"]
        for label, vv, sl, ld, kr in (("kit", v, slews[i], loads[j], kitres[0].get(kit_name, {})),
                                      ("kit", KIT_VDD, KIT_SLEW_US, KIT_LOAD_FF, kitres[1].get(kit_name, {}))):
            d = kr.get("delay")
            a = kr.get("arc")
            if d:
                first_rise = a.sense == "positive_unate"
                rise, fall = (d[0], d[1]) if first_rise else (d[1], d[0])
                ds = (_us(rise), _us(fall))
            else:
                ds = ("-", "-")
            lk = fmt(kr["leak"]) if kr.get("leak") is not None else "-"
            arc = f"{a.inp}->{a.out}" if a else ""
            L.append(f"| {kit_name} {arc} | {vv:g} V | {_us(sl)} | {fmt(ld)} fF | {ds[0]} | {ds[1]} | {lk} |")
        L.append("")
    return "\n".join(L)


def write_all(outdir: Path, r: dict, tt_liberty: Path = None, jobs: int = 2):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    subckts = _kit_subckts()
    kits = {n: nearest_kit(c["cell"], subckts) for n, c in r["cells"].items()}
    wanted = sorted({k for k in kits.values() if k})
    slews, loads = r["slews"], r["loads"]
    i, j = len(slews) // 2, len(loads) // 2
    with tempfile.TemporaryDirectory(prefix="dulow_kit_") as tmp:
        with cf.ThreadPoolExecutor(max_workers=2) as ex:
            # the window and maximum step of the characteriser's deck at this slew
            w, st = r["windows"][i]
            f0 = ex.submit(simulate_kit, wanted, r["vdd"], slews[i], loads[j], w, Path(tmp), st)
            f1 = ex.submit(simulate_kit, wanted, KIT_VDD, KIT_SLEW_US, KIT_LOAD_FF, 0.01, Path(tmp))
            kitres = (f0.result(), f1.result())
    for n, c in r["cells"].items():
        p = outdir / f"{n}.md"
        p.write_text(page(n, c, r, kitres, kits[n], None))
