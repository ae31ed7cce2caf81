"""The Liberty against a fine-step reference, on a stated sample of every cell and entry type
at every corner.

The characteriser's time step is an upper bound on ngspice's error control (`characterise.
tran_lines`, `deck_timing`), kept only in a dense region after each input edge of a
combinational deck and the window / TAIL_DIV outside it (`characterise.deck_dense`); the
reference runs the same decks (the same instances, sources, windows, measurement breakpoints,
tolerances and measurements, from the build's own probe and axes in
build/dulow-lib/results_<corner>.pkl) with the maximum step cut to min(input transition, FO1
transition) / REF_STEP_DIV over the whole transient (constraint decks: P / (FF_CONS_DIV x
REF_STEP_DIV)): 5 to 20 times finer than the characteriser's (characterise.max_step), and
itself converged (REF_STEP_DIV), and compares the committed Liberty's values with it.

Sample, per corner:
- every combinational cell k (library order, cells with arcs): its first instance group (the
  first arc's input and state, every output it drives) at table point (i, j) = (k mod 4,
  (k + 2) mod 4): cell_rise, cell_fall, rise_transition, fall_transition, rise_power and
  fall_power of every arc the instance measures; and that input's pin capacitance (rise and
  fall; the characteriser takes the largest over the input's instance groups at point (0, 0):
  the reference re-simulates the group(s) it came from, build/dulow-lib/results_<corner>.pkl);
- every flip-flop: the clock-to-Q instance at (0, 0) (CLK->Q and CLK->Q_N delays and
  transitions, the clear arcs, the pin capacitances of CLK, D and RESET_B), and every
  constraint (setup and hold, rise and fall; recovery; removal; the minimum pulse widths):
  re-simulated at L - tol (must fail) and L + tol (must pass), L the Liberty value, so the
  reference threshold lies within tol of it (CLK->Q pushout against the reference's own
  unconstrained CLK->Q, the sweep's last point).
Leakage is a DC operating point (no time step) and is not part of this comparison.

Bounds (BOUNDS): delays and transitions within 1 % of the reference value; internal energy
within 2 % of the largest |value| of the arc's Liberty table (it crosses zero); pin
capacitance within 2 %; constraints within 2 % of |L| plus one bisection step P / FF_RES (the
characteriser's resolution).

    python -m dulow.reference [--corner tt] [--report reports/characterisation-reference.md]
"""
import argparse
import concurrent.futures as cf
import sys
from dataclasses import dataclass
from pathlib import Path

from . import cells as cellsmod
from . import characterise as ch
from . import kit, library
from .views import liberty

OUT = kit.BUILD / "dulow-lib"
LIBDIR = kit.REPO / "lib" / "lib"
REF_STEP_DIV = 10      # converged: a twentieth moves no sampled value by more than 0.15 % (measured at
                       # tt, ss, ff on inv_1, inv_2, nand3_1, xor2_1, mux2_1, fa_1: 0.14 % at most, an
                       # energy), against bounds of 1 and 2 %
BOUNDS = {"delay": 0.01, "transition": 0.01, "energy": 0.02, "capacitance": 0.02,
          "constraint": 0.02}
KIND_OF = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
           "fall_transition": "transition", "rise_power": "energy", "fall_power": "energy",
           "rise_capacitance": "capacitance", "fall_capacitance": "capacitance"}


class ReferenceError_(RuntimeError):
    pass


COST = ch.CostBook()     # ngspice cost of the reference runs, per deck name


@dataclass
class Entry:
    corner: str
    name: str             # "<cell> <pin> <group> <table>[i][j]" as a reader finds it
    kind: str             # delay | transition | energy | capacitance | constraint
    lib: float            # the Liberty value
    ref: float = None     # the reference value (constraints: None)
    scale: float = None   # what the bound is relative to (energy: the table's largest |value|)
    tol: float = None     # constraints: the half-width of the checked bracket (us)
    lo_passes: bool = None    # constraints: the reference passes at lib - tol
    hi_passes: bool = None    # constraints: the reference passes at lib + tol


def judge(entries) -> list:
    """Failure messages, one per entry outside its bound, naming the corner and the entry."""
    out = []
    for e in entries:
        if e.kind == "constraint":
            if e.lo_passes:
                out.append(f"{e.corner}: {e.name}: Liberty {e.lib:.5g} us, but the fine-step "
                           f"reference already passes at {e.lib - e.tol:.5g} us (bound +-{e.tol:.3g} us)")
            if not e.hi_passes:
                out.append(f"{e.corner}: {e.name}: Liberty {e.lib:.5g} us, but the fine-step "
                           f"reference still fails at {e.lib + e.tol:.5g} us (bound +-{e.tol:.3g} us)")
            continue
        dev = abs(e.lib - e.ref) / abs(e.scale)
        if not dev <= BOUNDS[e.kind]:
            out.append(f"{e.corner}: {e.name}: Liberty {e.lib:.5g}, fine-step reference {e.ref:.5g}: "
                       f"{dev * 100:.2f} % of {'the table largest ' if e.kind == 'energy' else ''}"
                       f"{e.scale:.5g}, over the {BOUNDS[e.kind] * 100:g} % bound for {e.kind}")
    return out


# ---------------------------------------------------------------- Liberty lookups

def _arc_groups(cellg, out, inp, when, gtype):
    pin = liberty.groups(cellg, "pin", out)[0]
    for t in liberty.groups(pin, gtype):
        if t["attrs"].get("related_pin") == inp and t["attrs"].get("when", "") == when and \
                t["attrs"].get("timing_type", "combinational") == "combinational":
            return t
    raise ReferenceError_(f"{cellg['name']} {inp}->{out} when '{when}': no {gtype} group")


def _table(group, ttype):
    return liberty.values(next(g for g in group["groups"] if g["type"] == ttype))


def _ff_timing(cellg, out, related, ttype):
    pin = liberty.groups(cellg, "pin", out)[0]
    return next(t for t in liberty.groups(pin, "timing")
                if t["attrs"].get("related_pin") == related and t["attrs"].get("timing_type") == ttype)


# ---------------------------------------------------------------- the sample

def _env(corner):
    r = kit.load_build_result(OUT / f"results_{corner}.pkl", "make lib")
    return r, Path(LIBDIR / library.liberty_name(corner))


def comb_sample(names, r):
    """[(cell, instance at (i, j), [instances at (0, 0) of the same input])]: the input's pin
    capacitance is the largest over its instance groups at (0, 0) (rise and fall apart); the
    reference re-simulates the group(s) the build's largest came from (build/dulow-lib/
    results_<corner>.pkl), so it checks the very number the Liberty holds."""
    out, k = [], 0
    for n in names:
        cell = cellsmod.load(n)
        arcs = ch.arcs_of(cell)
        if not arcs:
            continue
        for idx, a in enumerate(arcs):
            a.key = idx
        i, j = k % ch.NSLEW, (k + 2) % ch.NLOAD
        x = ch.instances(arcs, i, j)[0]
        built = {(a.inp, a.out, a.when): a for a in r["cells"][n]["arcs"]}
        pa = [a for a in arcs if a.inp == x.arc.inp]
        top = {max(pa, key=lambda a: built[(a.inp, a.out, a.when)].tables[f"cin_{t}"][0][0]).key
               for t in "ab"}
        caps = [y for y in ch.instances(arcs, 0, 0)
                if y.arc.inp == x.arc.inp and top & {b.key for b, _ in y.measured()}]
        out.append((cell, x, caps))
        k += 1
    return out


def _ref_step(slews, i, pr):
    return min(slews[i], pr["tr1"]) / REF_STEP_DIV


def _run_comb(corner, r, cell, insts, i, workdir, tag):
    pr, slews, loads = r["probe"], r["slews"], r["loads"]
    win, _ = ch.deck_timing(slews, i, pr, [cell])
    name = f"ref_{corner}_{cell.name}_{tag}"
    deck = ch.build_deck(corner, {cell.name: cell}, insts, [], slews, loads, win,
                         f"fine-step reference {corner} {cell.name}", step=_ref_step(slews, i, pr),
                         raw=f"{name}.raw")
    m = ch.run_deck(deck, workdir, name, cost=COST.adder(name.split('_', 2)[2], 1))
    m.update(ch.wave_measures(Path(workdir) / name / f"{name}.raw", insts, library.VDD, win))

    def get(key, what):
        if key not in m:
            raise ReferenceError_(f"{corner}: reference measurement {key} ({what}) failed; "
                                  f"logs in {workdir}/{name}")
        return m[key]
    vals = {}
    for x in insts:
        arcs = [b for b, _ in x.measured()]
        for a, key in x.measured():
            for t in "ab":
                rose = sum(1 for b in arcs if (t == "a") == (b.sense == "positive_unate"))
                vals[(a.key, t)] = ch.point_values(get, a, key, t, win, loads[x.j], rose,
                                                   f"{corner}: reference {a.label}")
    return vals


def comb_entries(corner, r, lib, cell, x, caps, workdir):
    cellg = liberty.cell(lib, cell.name)
    i, j = x.i, x.j
    vals = _run_comb(corner, r, cell, [x], i, workdir, "pt")
    out = []
    for a, _ in x.measured():
        when = a.when
        tg = _arc_groups(cellg, a.out, a.inp, when, "timing")
        pg = _arc_groups(cellg, a.out, a.inp, when, "internal_power")
        for t in "ab":
            up = (t == "a") == (a.sense == "positive_unate")     # the output rises
            v = vals[(a.key, t)]
            label = f"{cell.name} {a.out} related_pin {a.inp}{' when ' + when if when else ''}"
            for ttype, q in ((("cell_rise" if up else "cell_fall"), "delay"),
                             (("rise_transition" if up else "fall_transition"), "tran")):
                out.append(Entry(corner, f"{label} {ttype}[{i}][{j}]", KIND_OF[ttype],
                                 _table(tg, ttype)[i][j], v[q], abs(v[q])))
            ptype = "rise_power" if up else "fall_power"
            tab = _table(pg, ptype)
            scale = max(abs(y) for row in tab for y in row)
            out.append(Entry(corner, f"{label} internal_power {ptype}[{i}][{j}]", "energy",
                             tab[i][j], v["energy"], scale))
    cv = _run_comb(corner, r, cell, caps, 0, workdir, "cap")
    pin = liberty.groups(cellg, "pin", x.arc.inp)[0]
    for t, attr in (("a", "rise_capacitance"), ("b", "fall_capacitance")):
        # the reference of the group the build's largest came from (comb_sample)
        ref = max(cv[(b.key, t)]["cin"] for y in caps for b, _ in y.measured())
        out.append(Entry(corner, f"{cell.name} {x.arc.inp} {attr}", "capacitance",
                         float(pin["attrs"][attr]), ref, abs(ref)))
    return out


def ff_entries(corner, r, lib, cell, workdir, jobs=1):
    """The flip-flop's clock-to-Q instance at (0, 0) and every constraint's bracket."""
    pr, slews, loads = r["probe"], r["slews"], r["loads"]
    P = r["ff_period"]
    ck, d, rb, q, qn = ch.ff_pins(cell)
    cellg = liberty.cell(lib, cell.name)
    v = library.VDD

    def run(insts, tend, P_, step, tag):
        name = f"ref_{corner}_{cell.name}_{tag}"
        text, specs = ch.ff_deck(corner, cell, insts, slews, loads, P_, name, tend, step, f"{name}.raw")
        m = ch.run_deck(text, workdir, name, cost=COST.adder(name.split('_', 2)[2], 1))
        m.update(ch.wave_specs(Path(workdir) / name / f"{name}.raw", specs))
        return m

    win0, _ = ch.deck_timing(slews, 0, pr)
    x = ch.FFInst("c0_0", cell.name, "clkq", i=0, j=0)
    m = run([x], ch.FF_TEND, win0, _ref_step(slews, 0, pr), "clkq")

    def get(key):
        if key not in m:
            raise ReferenceError_(f"{corner}: {cell.name}: reference measurement {key} failed ({workdir})")
        return m[key]
    out = []
    for o, pol in ((q, 1), (qn, 0)):
        if not o:
            continue
        tag = o.lower()
        up_e, dn_e = ("a", "b") if pol == 1 else ("b", "a")
        tg = _ff_timing(cellg, o, ck, "rising_edge")
        for ttype, key in (("cell_rise", f"d{up_e}{tag}_c0_0"), ("rise_transition", f"t{up_e}{tag}_c0_0"),
                           ("cell_fall", f"d{dn_e}{tag}_c0_0"), ("fall_transition", f"t{dn_e}{tag}_c0_0")):
            ref = get(key) * 1e6
            out.append(Entry(corner, f"{cell.name} {o} related_pin {ck} rising_edge {ttype}[0][0]",
                             KIND_OF[ttype], _table(tg, ttype)[0][0], ref, abs(ref)))
        cg = _ff_timing(cellg, o, rb, "clear")
        dtype, ttype_ = ("cell_fall", "fall_transition") if pol == 1 else ("cell_rise", "rise_transition")
        for ttype, key in ((dtype, f"dc{tag}_c0_0"), (ttype_, f"tc{tag}_c0_0")):
            ref = get(key) * 1e6
            out.append(Entry(corner, f"{cell.name} {o} related_pin {rb} clear {ttype}[0][0]",
                             KIND_OF[ttype], _table(cg, ttype)[0][0], ref, abs(ref)))
    w = 0.5 * win0 * 1e-6
    for p, (tr, tf) in ((ck, ("ckr", "ckf")), (d, ("dr", "df")), (rb, ("rr", "rf"))):
        pin = liberty.groups(cellg, "pin", p)[0]
        for tag, attr in ((tr, "rise_capacitance"), (tf, "fall_capacitance")):
            ref = abs(get(f"q{tag}_c0_0") - get(f"g{tag}_c0_0") * w) / v * 1e15
            out.append(Entry(corner, f"{cell.name} {p} {attr}", "capacitance",
                             float(pin["attrs"][attr]), ref, abs(ref)))
    out += constraint_entries(corner, r, cellg, cell, workdir, jobs)
    return out


def liberty_constraints(cellg, cell):
    """{kind: (Liberty value, entry name)} of every constraint of the flip-flop."""
    ck, d, rb, q, qn = ch.ff_pins(cell)
    out = {}
    pin = {p: liberty.groups(cellg, "pin", p)[0] for p in (ck, d, rb)}
    for p, ttype, pairs in ((d, "setup_rising", (("setup_r", "rise_constraint"), ("setup_f", "fall_constraint"))),
                            (d, "hold_rising", (("hold_r", "rise_constraint"), ("hold_f", "fall_constraint"))),
                            (rb, "recovery_rising", (("recovery", "rise_constraint"),)),
                            (rb, "removal_rising", (("removal", "rise_constraint"),))):
        t = next(t for t in liberty.groups(pin[p], "timing") if t["attrs"].get("timing_type") == ttype)
        for kind, tt in pairs:
            out[kind] = (_table(t, tt)[0][0], f"{cell.name} {p} related_pin {ck} {ttype} {tt}")
    out["mpwh"] = (float(pin[ck]["attrs"]["min_pulse_width_high"]), f"{cell.name} {ck} min_pulse_width_high")
    out["mpwl"] = (float(pin[ck]["attrs"]["min_pulse_width_low"]), f"{cell.name} {ck} min_pulse_width_low")
    out["mpwr"] = (float(pin[rb]["attrs"]["min_pulse_width_low"]), f"{cell.name} {rb} min_pulse_width_low")
    return out


def constraint_tol(lib_value, P):
    return BOUNDS["constraint"] * abs(lib_value) + P / ch.FF_RES


def constraint_entries(corner, r, cellg, cell, workdir, jobs=1, values=None, kinds=None,
                       bracket=True):
    """Each constraint's bracket at the fine step: the reference must fail at L - tol and pass
    at L + tol. values: {kind: L} instead of the Liberty's (a planted case); kinds: only these;
    bracket=False: one point at L itself (its verdict in hi_passes; a bisection's step)."""
    slews, loads, P = r["slews"], r["loads"], r["ff_period"]
    v = library.VDD
    lib_vals = liberty_constraints(cellg, cell)
    step = P / (ch.FF_CONS_DIV * REF_STEP_DIV)
    cons = {k: (values or {}).get(k, L) for k, (L, _) in lib_vals.items()}

    def sim(kind, xval, tag):
        x = ch.FFInst(f"{kind}_{tag}", cell.name, kind, x=xval)
        name = f"ref_{corner}_{cell.name}_{kind}_{tag}"
        text, specs = ch.ff_deck(corner, cell, [x], slews, loads, P, name, ch.FF_TEND_CONS, step, f"{name}.raw")
        m = ch.run_deck(text, workdir, name, cost=COST.adder(name.split('_', 2)[2], 1))
        m.update(ch.wave_specs(Path(workdir) / name / f"{name}.raw", specs))
        return x, m

    kinds = [k for k in ch.FF_CONSTRAINTS if kinds is None or k in kinds]
    jobs_ = []
    for kind in kinds:
        L = cons[kind]
        tol = constraint_tol(L, P) if bracket else 0.0
        jobs_ += [(kind, L - tol, "lo"), (kind, L + tol, "hi")] if bracket else [(kind, L, "hi")]
        if kind in ("setup_r", "setup_f", "hold_r", "hold_f", "recovery"):
            jobs_.append((kind, P / 2, "nom"))       # the sweep's last point: unconstrained CLK->Q
    with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        res = dict(((k, t), xm) for (k, _, t), xm in zip(jobs_, ex.map(lambda j: sim(*j), jobs_)))
    out = []
    for kind in kinds:
        L = cons[kind]
        nom = None
        if (kind, "nom") in res:
            xn, mn = res[(kind, "nom")]
            nom = mn.get(f"d_{xn.key}")
        passes = {t: ch._passes(res[(kind, t)][0], res[(kind, t)][1], v, nom)
                  for t in ("lo", "hi") if (kind, t) in res}
        out.append(Entry(corner, lib_vals[kind][1], "constraint", L,
                         tol=constraint_tol(L, P) if bracket else 0.0,
                         lo_passes=passes.get("lo"), hi_passes=passes["hi"]))
    return out


def entries(corner, workdir, jobs=1, names=None):
    """Every sampled entry of the corner's committed Liberty with its fine-step reference."""
    r, lib_file = _env(corner)
    lib = liberty.read(lib_file)
    names = names or cellsmod.names()
    out = []
    comb = comb_sample(names, r)
    seqs = [cellsmod.load(n) for n in names if cellsmod.load(n).kind == "seq"]
    Path(workdir).mkdir(parents=True, exist_ok=True)
    with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = [ex.submit(comb_entries, corner, r, lib, c, x, caps, workdir) for c, x, caps in comb]
        futs += [ex.submit(ff_entries, corner, r, lib, c, workdir, 1) for c in seqs]
        for f in futs:
            out += f.result()
    return out


def write_report(path: Path, by_corner: dict):
    """reports/characterisation-reference.md: the sample, the bounds and, per corner and entry
    type, the number of values compared and the largest deviation (with its entry)."""
    L = ["# Characterisation against a fine-step reference", "",
         "Written by `python -m dulow.reference --report reports/characterisation-reference.md` "
         "(tests/test_reference.py regenerates it and compares). The committed Liberty "
         f"(`lib/lib/`, {library.TEMP} C) against the same decks re-simulated with the maximum time step cut to "
         f"min(input transition, FO1 transition) / {REF_STEP_DIV} (flip-flop constraint decks: "
         f"P / {ch.FF_CONS_DIV * REF_STEP_DIV}), on the sample stated in `dulow/reference.py`: "
         "each combinational cell's first instance group at one table point (rotating over the "
         "table) and its input's pin capacitance; each flip-flop's clock-to-Q instance at (0, 0) "
         "with its pin capacitances, and every constraint bracketed at the reference.", "",
         "Bounds: delay and transition "
         f"{BOUNDS['delay'] * 100:g} % of the reference; internal energy {BOUNDS['energy'] * 100:g} % "
         "of the largest |value| of its table; pin capacitance "
         f"{BOUNDS['capacitance'] * 100:g} %; constraints: the reference fails at L - tol and "
         f"passes at L + tol, tol = {BOUNDS['constraint'] * 100:g} % of |L| + P / {ch.FF_RES} "
         "(one bisection step).", "",
         "| corner | entry type | values | largest deviation (% of its bound's scale) | at |",
         "|---|---|---:|---:|---|"]
    for corner, es in by_corner.items():
        for kind in BOUNDS:
            ks = [e for e in es if e.kind == kind]
            if not ks:
                continue
            if kind == "constraint":
                bad = sum(1 for e in ks if e.lo_passes or not e.hi_passes)
                L.append(f"| {corner} | {kind} | {len(ks)} | {'all inside' if not bad else f'{bad} outside'} "
                         f"the bracket | - |")
                continue
            w = max(ks, key=lambda e: abs(e.lib - e.ref) / abs(e.scale))
            L.append(f"| {corner} | {kind} | {len(ks)} | {abs(w.lib - w.ref) / abs(w.scale) * 100:.3f} | "
                     f"{w.name} |")
    fails = [f for es in by_corner.values() for f in judge(es)]
    L += ["", f"Outside their bound: {len(fails)}.", ""]
    L += [f"- {f}" for f in fails]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(L).rstrip() + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", action="append")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--workdir", default=str(kit.BUILD / "reference"))
    ap.add_argument("--report")
    a = ap.parse_args(argv)
    import os
    os.environ["OMP_NUM_THREADS"] = "1"
    ch.set_jobs(a.jobs)
    by = {}
    try:
        for c in a.corner or library.CORNERS:
            by[c] = entries(c, Path(a.workdir) / c, a.jobs)
    except (ReferenceError_, kit.KitError, liberty.LibertyError, ch.CharError) as e:
        print(f"dulow reference: error: {e}", file=sys.stderr)
        return 1
    if a.report:
        write_report(Path(a.report), by)
    fails = [f for es in by.values() for f in judge(es)]
    for f in fails:
        print(f)
    for k, row in sorted(COST.rows.items(), key=lambda kv: -kv[1]["ngspice CPU s"]):
        print(f"  cost {k}: {row['ngspice CPU s']:.1f} CPU s")
    print(f"{sum(len(es) for es in by.values())} entries compared, {len(fails)} outside their bound")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
