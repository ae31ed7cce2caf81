"""Post-layout ranking of the inverter candidates (brief S3) -> [postlayout] of dulow/sizing_choice.toml.

The sizing search ranks inverter candidates on schematics (dulow/sizing.py). Layout adds wiring
capacitance and the diffusion areas/perimeters the CDL lacks (junction capacitance and leakage):
the extracted dulow_inv_1 needs a higher VDD_min(ss) than its schematic, so the post-layout
ranking may differ. Here the best POST_N candidates of the stored schematic ranking ([tried] inv)
are each
  1. written as a CDL with the chosen inverter's device order (`sizing.cell_cdl`, subcircuit
     renamed to the candidate's name) under build/sizing/post/<name>/,
  2. laid out by the project's generator (`build.build_cell`, dulow_inv_1's recipe),
  3. checked with the kit DRC (all candidates packed in one run) and the kit LVS (one run each),
  4. extracted with klayout-pex (`extract.extract`, 2.5D),
  5. measured on the extracted netlist as the schematic ranking is: VDD_min(ss) with the supply
     rule's FO4 bench (`supply.min_vdd_many`), E_dyn / E_leak at tt at that VDD (`sizing.energy`,
     the inverter loaded by and driven by copies of itself), NM_L / NM_H at tt (`sizing.vtc`),
every deck at `.temp` library.TEMP (25 C).

Each candidate is simulated alone, in decks that depend only on its extracted netlist and its
VDD (`final`): a re-run of the same netlist gives the same numbers to the last digit, so the
build re-simulates the chosen inverter from build/pex/dulow_inv_1.spice and tests/test_sizing.py
re-lays out, re-extracts and re-simulates one runner-up, both compared with the stored numbers to
their stored precision (`compare`).

  python -m dulow.sizing --search-post     this part alone (part of `make sizing`)
"""
import hashlib
import resource
import tomllib
from pathlib import Path

from . import build, cells, checks, extract, library, sizing, supply
from .kit import BUILD

POST_N = 16         # best candidates of the schematic ranking laid out and ranked post-layout
POST_DIR = BUILD / "sizing" / "post"
RECIPE = cells.CELLS / "dulow_inv_1" / "recipe.toml"
NM_POINTS = 201     # VTC points, as the schematic ranking (sizing.evaluate_inverters)


class PostError(RuntimeError):
    pass


# what a failed layout, check or extraction raises (the CLI prints it and exits 2)
ERRORS = (PostError, build.BuildError, build.gen.LayoutError, build.postpass.PostpassError,
          checks.CheckError, extract.ExtractError, cells.CellError)


def cpu_children() -> float:
    """CPU seconds of this process's finished child processes (ngspice, kpex, the kit runners)."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


# ------------------------------------------------------------------ layout, checks, extraction

def cdl_text(g: sizing.Gate) -> str:
    """The candidate's CDL: dulow_inv_1's (sizing.cell_cdl, same device names and order) with
    the candidate's sizes, the subcircuit named g.name."""
    if g.kind != "inv":
        raise PostError(f"{g.name}: only inverters are ranked post-layout")
    choice = {"chosen": {"inv": {"n": vars(g.n), "p": vars(g.p)}}}
    body = sizing.cell_cdl("dulow_inv_1", choice).splitlines()
    start = next(k for k, ln in enumerate(body) if ln.upper().startswith(".SUBCKT"))
    sub = body[start].split()
    if sub[1] != "dulow_inv_1":
        raise PostError(f"sizing.cell_cdl: unexpected subcircuit line {body[start]!r}")
    head = [f"* {g.name}: inverter candidate of the sizing search, {sizing._desc(g)}",
            "* written by dulow/sizing_post.py (brief S3) with sizing.cell_cdl, as dulow_inv_1's CDL"]
    return "\n".join(head + [" ".join([sub[0], g.name] + sub[2:])] + body[start + 1:]) + "\n"


def layout(g: sizing.Gate, root: Path) -> dict:
    """CDL + layout of one candidate under root/<name>/ -> {name, dir, cdl, gds, info}."""
    d = Path(root) / g.name
    d.mkdir(parents=True, exist_ok=True)
    cdl = d / f"{g.name}.cdl"
    supply.write(cdl, cdl_text(g))
    cell = cells.parse_cdl(cdl)[g.name]
    try:
        cell.recipe = tomllib.loads(RECIPE.read_text())
    except tomllib.TOMLDecodeError as e:
        raise PostError(f"{RECIPE}: {e}") from None
    info = build.build_cell(g.name, d, cell=cell)
    return {"name": g.name, "dir": d, "cdl": cdl, "gds": d / f"{g.name}.gds", "info": info}


def kit_checks(items: list, root: Path, jobs: int = 2) -> dict:
    """Kit DRC (every candidate packed into one GDS, one run) and kit LVS (one run each).
    -> {name: {"drc": {rule: count}, "lvs": verdict summary}}"""
    root = Path(root)
    packed = root / "drc_pack.gds"
    where = checks.pack_cells([(it["gds"], it["name"]) for it in items], packed, top="dulow_post_drc")
    drc = checks.run_drc(packed, "dulow_post_drc", root / "drc")
    per = checks.locate(drc, where)
    stray = per.get("?", {})
    if stray:
        raise PostError(f"{drc.run_dir}: DRC violations outside every candidate: {stray}")
    lvs = checks.run_lvs_many([(it["gds"], it["cdl"], it["name"], it["dir"] / "lvs") for it in items], jobs)
    return {it["name"]: {"drc": per.get(it["name"], {}), "lvs": r.summary()} for it, r in zip(items, lvs)}


def extracted(item: dict) -> Path:
    return extract.extract(item["name"], gds=item["gds"], cdl=item["cdl"],
                           out=item["dir"] / f"{item['name']}.spice")


def netlist_sha(path: Path, name: str) -> str:
    """Hash of an extracted netlist's .SUBCKT text (header comments dropped), the subcircuit
    named `name`: the same layout gives the same hash whatever the cell was called."""
    inv = named(path, name)
    return hashlib.sha256(inv.text.encode()).hexdigest()[:16]


def named(path: Path, name: str) -> supply.Inverter:
    """The one subcircuit of an extracted netlist, renamed `name` (the decks of `final` then
    depend only on the netlist: the library's dulow_inv_1 and its search candidate give the
    same deck text)."""
    inv = supply.load(str(path))
    lines = inv.text.splitlines()
    first = lines[0].split()
    last = lines[-1].split()
    lines[0] = " ".join([first[0], name] + first[2:])
    lines[-1] = " ".join(last[:1] + ([name] if len(last) > 1 else []))
    return supply.Inverter(name, "\n".join(lines), inv.pins, str(path))


# ------------------------------------------------------------------ measures

def circ_of(inv: supply.Inverter, area: float) -> sizing.Circ:
    proto = sizing.Gate("inv", sizing.Net(1, 1, 1, 1), sizing.Net(1, 1, 1, 1))
    return sizing.Circ(inv.name, inv.text, inv.pins, proto.inputs, proto.logic, area)


def final(inv: supply.Inverter, vdd: float, wd: Path, area: float = float("nan"),
          nm_corners=("tt",)) -> dict:
    """The measures of one extracted inverter around a VDD_min guess: the supply rule's fine
    deck (1 mV grid, widened if the crossing lies outside) at ss, then energy and NM at tt at the
    VDD found; NM also at nm_corners. Decks depend only on the netlist text and `vdd`."""
    wd = Path(wd)
    vm = supply.min_vdd_many([inv], "ss", wd / "vmin", guess={inv.name: vdd})[inv.name]
    v = vm["vdd"]
    c = circ_of(inv, area)
    jobs = {"e": lambda: sizing.energy([(c, v)], "tt", wd / "e")}
    for k in nm_corners:
        jobs[("nm", k)] = lambda k=k: sizing.vtc([(c, v)], k, wd / f"nm_{k}", "vtc", npts=NM_POINTS)
    r = supply.parallel(jobs)
    (ed, el), = r["e"]
    nm = {k: r[("nm", k)][0][:2] for k in nm_corners}
    return {"vdd": v, "t_ss": vm["t"], "t_below": vm["t_below"], "edyn": ed, "eleak": el,
            "etot": ed + el, "nml": nm["tt"][0], "nmh": nm["tt"][1], "nm": nm}


def measure(inv: supply.Inverter, wd: Path, area: float = float("nan")) -> dict:
    """The search's measures of one extracted candidate: VDD_min(ss) from the supply rule's
    coarse and fine decks, then `final` repeated until its VDD is the VDD it started from (so
    a re-run of `final` at the stored VDD runs the very same decks)."""
    wd = Path(wd)
    v = supply.min_vdd_many([inv], "ss", wd / "find")[inv.name]["vdd"]
    for _ in range(4):
        r = final(inv, v, wd / "final", area)
        if abs(r["vdd"] - v) < 1e-9:
            return r
        v = r["vdd"]
    raise PostError(f"{inv.source}: VDD_min(ss) of {inv.name} does not settle ({v} V)")


# ------------------------------------------------------------------ the search part

def candidates(choice, n: int = POST_N) -> list:
    """The best n stored schematic candidates, with their schematic rank (1 = best E_tot)."""
    rows = sorted(sizing.stored_rows(choice, "inv"), key=lambda r: r["etot"])
    return [(k, r) for k, r in enumerate(rows[:n], 1)]


def search_post(choice, wd: Path = POST_DIR, n: int = POST_N, log=print, rows=None) -> list:
    """Lay out, check, extract and measure the best n schematic candidates -> rows sorted by
    post-layout E_tot (each: gate, rank_sch, the measures, layout sites, DRC, LVS, netlist hash,
    cpu seconds per step)."""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    cand = candidates(choice, n) if rows is None else \
        [(k, r) for k, r in enumerate(sorted(rows, key=lambda r: r["etot"])[:n], 1)]
    t0 = cpu_children()
    items = [layout(r["gate"], wd) for _, r in cand]
    ck = kit_checks(items, wd)
    t1 = cpu_children()
    pex = [extracted(it) for it in items]
    t2 = cpu_children()
    rows = []
    for (rank, r), it, p in zip(cand, items, pex):
        g = r["gate"]
        inv = named(p, g.name)
        s = cpu_children()
        m = measure(inv, it["dir"] / "sim", g.area())
        m.update(gate=g, rank_sch=rank, area=g.area(), sites=it["info"]["width_sites"],
                 drc=sum(ck[g.name]["drc"].values()), drc_rules=ck[g.name]["drc"], lvs=ck[g.name]["lvs"],
                 sha=netlist_sha(p, g.name), cpu_sim=cpu_children() - s)
        rows.append(m)
        log(f"schematic #{rank}: {g.name} post-layout: VDD_min(ss) {m['vdd']:.3f} V, E_tot {m['etot'] * 1e18:.2f} aJ, "
            f"NM {m['nml'] * 1e3:.1f}/{m['nmh'] * 1e3:.1f} mV, DRC {m['drc']}, LVS {m['lvs']}")
    t3 = cpu_children()
    log(f"post-layout CPU-s: layout + kit checks {t1 - t0:.0f}, extraction {t2 - t1:.0f}, "
        f"simulation {t3 - t2:.0f}")
    rows.sort(key=lambda x: x["etot"])
    return rows


POST_KEYS = ("vdd", "edyn", "eleak", "nml", "nmh")
UNITS = {"vdd": ("vdd", 1, 3), "edyn": ("edyn_aj", 1e18, 3), "eleak": ("eleak_aj", 1e18, 3),
         "nml": ("nml_mv", 1e3, 2), "nmh": ("nmh_mv", 1e3, 2), "t_ss": ("t_ss_us", 1e6, 3)}
STORED = ("vdd", "t_ss", "edyn", "eleak", "nml", "nmh")


def toml_lines(rows) -> list:
    """[postlayout] of the choice file."""
    L = ["[postlayout]",
         "# Brief S3: the best schematic candidates laid out (dulow/sizing_post.py), kit DRC and LVS,",
         "# klayout-pex 2.5D, measured on the extracted netlists at 25 C: vdd = VDD_min(ss), t_ss_us =",
         "# t_FO4(ss) there, E (aJ) and NM (mV) at tt at that VDD; rank_sch = schematic rank; sha = the",
         "# extracted subcircuit's hash. Sorted by post-layout E_tot.",
         f"temp = {library.TEMP}", "inv = ["]
    for r in rows:
        nums = ", ".join(f"{UNITS[k][0]} = {r[k] * UNITS[k][1]:.{UNITS[k][2]}f}" for k in STORED)
        L.append(f"  {{ n = {sizing._net_toml(r['gate'].n)}, p = {sizing._net_toml(r['gate'].p)}, "
                 f"rank_sch = {r['rank_sch']}, {nums}, sites = {r['sites']}, drc = {r['drc']}, "
                 f"lvs = \"{r['lvs']}\", sha = \"{r['sha']}\" }},")
    return L + ["]", ""]


def stored(choice) -> list:
    """[postlayout] inv rows (SI units), in stored (post-layout E_tot) order; [] when absent."""
    post = choice.get("postlayout")
    if post is None:
        return []
    if post.get("temp") != library.TEMP:
        raise PostError(f"{sizing.CHOICE}: [postlayout] temp {post.get('temp')!r} is not "
                        f"library.TEMP = {library.TEMP}")
    rows = []
    for d in post.get("inv", []):
        g = sizing.gate_from("inv", d, f"{sizing.CHOICE} [postlayout]")
        r = {"gate": g, "area": g.area()}
        for k in STORED:
            key, f, _ = UNITS[k]
            if key not in d:
                raise PostError(f"{sizing.CHOICE}: [postlayout] entry {g.name} has no {key}")
            r[k] = float(d[key]) / f
        for k in ("rank_sch", "sites", "drc", "lvs", "sha"):
            if k not in d:
                raise PostError(f"{sizing.CHOICE}: [postlayout] entry {g.name} has no {k}")
            r[k] = d[k]
        r["etot"] = r["edyn"] + r["eleak"]
        rows.append(r)
    return rows


def compare(st: dict, got: dict, who: str) -> list:
    """Where a re-simulation differs from a stored row by more than the stored rounding (half a
    unit of the last stored digit) -> [reason]; [] when every stored number is reproduced."""
    bad = []
    for k in STORED:
        key, f, nd = UNITS[k]
        half = 0.5 * 10 ** -nd
        a, b = st[k] * f, got[k] * f
        if abs(a - b) > half * (1 + 1e-9):
            bad.append(f"{who}: {key} stored {a:.{nd}f}, re-simulated {b:.{nd + 3}f} "
                       f"(more than {half:g} apart)")
    return bad


# ------------------------------------------------------------------ the build part

PEX_INV = extract.PEX / "dulow_inv_1.spice"


def rerun_chosen(choice, chosen: sizing.Gate, wd: Path, netlist: Path = PEX_INV) -> dict:
    """The build's re-simulation of the chosen inverter post-layout: the library's extraction
    (build/pex/dulow_inv_1.spice), renamed as its candidate, through `final` at the stored VDD,
    NM at the five corners. -> {"rows": stored rows, "chosen": measures, "sha", "equal": [reasons
    it differs from its stored row], "cpu": CPU-s}"""
    rows = stored(choice)
    if not rows:
        raise PostError(f"{sizing.CHOICE}: no [postlayout] rows (run `python -m dulow.sizing --search-post`)")
    mine = [r for r in rows if r["gate"] == chosen]
    if len(mine) != 1:
        raise PostError(f"{sizing.CHOICE}: [postlayout] holds {len(mine)} rows of the chosen inverter "
                        f"{chosen.name} (run `python -m dulow.sizing --search-post`)")
    if not Path(netlist).exists():
        raise PostError(f"{netlist}: the extracted dulow_inv_1 is missing (make {netlist.relative_to(extract.kit.REPO)})")
    c0 = cpu_children()
    inv = named(netlist, chosen.name)
    r = final(inv, mine[0]["vdd"], wd, chosen.area(), nm_corners=sizing.CORNERS5)
    return {"rows": rows, "chosen": r, "sha": netlist_sha(netlist, chosen.name),
            "differs": compare(mine[0], r, "dulow_inv_1"), "cpu": cpu_children() - c0}


def report_lines(post: dict, chosen: sizing.Gate, schematic: list) -> list:
    """The post-layout section of reports/sizing.md (schematic: the stored schematic rows)."""
    rows, me = post["rows"], post["chosen"]
    (st,) = [r for r in rows if r["gate"] == chosen]
    k_me = rows.index(st) + 1
    sch = {r["rank_sch"] for r in rows}
    aj, mv, us = sizing._aj, sizing._mv, supply._us
    L = [f"## Inverter candidates post-layout (brief S3), each at its own VDD_min(ss), {library.TEMP} C", "",
         f"The best {len(rows)} candidates of the schematic ranking above (schematic # "
         f"{min(sch)}..{max(sch)}), each written as a CDL with dulow_inv_1's device order, laid out by "
         "the project's generator (`dulow/build.py` with dulow_inv_1's recipe), checked with the kit "
         "DRC (no density; all candidates in one run) and the kit LVS, extracted with klayout-pex "
         "(2.5D) and measured on the extracted netlist as the schematic ranking is: VDD_min(ss) with the "
         "supply rule's FO4 bench (1 mV grid), E_dyn, E_leak and E_tot at tt at that VDD, NM at tt. "
         f"Every bench (schematic and post-layout) sets `.temp {library.TEMP}`. Search part: "
         "`python -m dulow.sizing --search-post` (run by `make sizing`), stored in "
         "`dulow/sizing_choice.toml` [postlayout]; sorted by post-layout E_tot.", "",
         "| post-layout # | schematic # | sizing (W/L in um per finger) | VDD_min ss [V] | t_FO4 ss [us] "
         "| E_dyn [aJ] | E_leak [aJ] | E_tot [aJ] | E_tot post / schematic | NM_L [mV] | NM_H [mV] | width [sites] "
         "| DRC | LVS | |",
         "|---:|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---|"]
    sch_rows = {r["gate"]: r for r in schematic}
    for k, r in enumerate(rows, 1):
        s = sch_rows.get(r["gate"])
        ratio = f"{r['etot'] / s['etot']:.2f}" if s else "n/a"
        L.append(f"| {k} | {r['rank_sch']} | {sizing._desc(r['gate'])} | {r['vdd']:.3f} | {us(r['t_ss'])} | "
                 f"{aj(r['edyn'])} | {aj(r['eleak'])} | {aj(r['etot'])} | {ratio} | {mv(r['nml'])} | "
                 f"{mv(r['nmh'])} | {r['sites']} | {r['drc']} | {r['lvs']} | "
                 f"{'**chosen**' if r['gate'] == chosen else ''} |")
    first = rows[0]
    L.append("")
    if first["gate"] == chosen and first["rank_sch"] == 1:
        L.append(f"The post-layout ranking's first is the chosen inverter ({sizing._desc(chosen)}, "
                 "`cells/dulow_inv_1/dulow_inv_1.cdl`), as in the schematic ranking.")
    elif first["gate"] == chosen:
        sch1 = next(r for r in rows if r["rank_sch"] == 1)
        L.append(f"The post-layout ranking differs from the schematic one: its first, the chosen inverter "
                 f"({sizing._desc(chosen)}, `cells/dulow_inv_1/dulow_inv_1.cdl`), is schematic "
                 f"#{first['rank_sch']}; the schematic first ({sizing._desc(sch1['gate'])}) needs "
                 f"{aj(sch1['etot'])} aJ post-layout, {(sch1['etot'] / first['etot'] - 1) * 100:.1f} % more. "
                 "The choice follows the post-layout ranking (brief S3).")
    else:
        L.append(f"**The post-layout ranking's first differs from the chosen inverter**: {sizing._desc(first['gate'])} "
                 f"(schematic #{first['rank_sch']}) needs {aj(first['etot'])} aJ, "
                 f"{(1 - first['etot'] / st['etot']) * 100:.1f} % less than the chosen inverter "
                 f"({sizing._desc(chosen)}, schematic #{st['rank_sch']}, post-layout #{k_me}: {aj(st['etot'])} aJ): "
                 "rerun `make sizing` (the choice follows the post-layout ranking).")
    nm = me["nm"]
    same = "equal to its stored row to the stored digits" if not post["differs"] else \
        "NOT equal to its stored row: " + "; ".join(post["differs"])
    L += ["", f"Re-simulated by this build from the library's extraction (`build/pex/dulow_inv_1.spice`, "
          f"netlist hash {post['sha']}: the search's layout of the chosen sizes gave "
          f"{'the same netlist' if post['sha'] == st['sha'] else 'ANOTHER netlist (' + st['sha'] + ')'}), "
          f"{library.TEMP} C: VDD_min(ss) **{me['vdd']:.3f} V** (t_FO4 {us(me['t_ss'])} us; "
          f"{us(me['t_below'])} us at 1 mV less), E_dyn {aj(me['edyn'])} aJ, E_leak {aj(me['eleak'])} aJ, "
          f"E_tot {aj(me['etot'])} aJ; {same}. NM_L / NM_H [mV] at that VDD: " +
          ", ".join(f"{c} {mv(nm[c][0])} / {mv(nm[c][1])}" for c in nm) + ".", ""]
    return L
