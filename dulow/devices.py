"""Device study (brief S1) -> reports/devices.md, plots in build/devices/.

One ngspice deck per corner: every device variant (type, W, L, ng, stack depth, on/off) is an
independent instance tied to one swept supply node, each with its own 0 V ammeter; a single
`.dc` sweep of that supply (0.15 V .. 0.6 V, 50 mV) gives Ion (|Vgs| = |Vds| = VDD) and Ioff
(Vgs = 0, |Vds| = VDD) of every variant at once.

    python -m dulow.devices [--out reports/devices.md] [--plots build/devices]
"""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import library, spice
from .kit import BUILD

VDDS = tuple(round(0.15 + 0.05 * i, 2) for i in range(10))   # 0.15 .. 0.60 V
LS = (0.13, 0.18, 0.2, 0.3, 0.5, 1.0)
WS = (0.15, 0.3, 0.5, 1.0, 2.0, 4.0)
NGS = (1, 2, 4)
STACKS = (1, 2, 3)
W_REF = 1.0                   # um, width of the L, ng and stack sweeps
HV_LMIN = 0.45
CORNERS = ("tt", "ss", "ff")  # ff for leakage


@dataclass(frozen=True)
class Dev:
    typ: str          # "n" | "p"
    w: float          # um, total width
    l: float          # um
    ng: int = 1
    stack: int = 1
    hv: bool = False

    @property
    def model(self):
        return f"sg13_{'hv' if self.hv else 'lv'}_{self.typ}mos"

    @property
    def key(self):
        return (f"{'h' if self.hv else ''}{self.typ}_w{self.w:g}_l{self.l:g}_ng{self.ng}"
                f"_s{self.stack}").replace(".", "p")


def variants(ls=LS, ws=WS, ngs=NGS, stacks=STACKS, hv=True):
    out = []
    for t in ("n", "p"):
        out += [Dev(t, W_REF, l) for l in ls]
        out += [Dev(t, w, LS[0]) for w in ws]
        out += [Dev(t, W_REF, LS[0], ng=g) for g in ngs]
        out += [Dev(t, W_REF, LS[0], stack=s) for s in stacks]
        if hv:
            out.append(Dev(t, W_REF, HV_LMIN, hv=True))
    seen, uniq = set(), []
    for d in out:
        if d not in seen:
            seen.add(d)
            uniq.append(d)
    return uniq


def _instance(d: Dev, on: bool, idx: int) -> str:
    """Lines for one device (or stack) between the swept rail `vdd` and ground."""
    tag = f"{d.key}_{'on' if on else 'off'}"
    lines = [f"* {tag}"]
    amm = f"va{idx}"
    if d.typ == "n":
        gate = "vdd" if on else "0"
        top = f"t{idx}"
        lines.append(f"{amm} {top} vdd 0")
        nodes = [top] + [f"m{idx}_{k}" for k in range(1, d.stack)] + ["0"]
        body = "0"
    else:
        gate = "0" if on else "vdd"
        bot = f"t{idx}"
        lines.append(f"{amm} {bot} 0 0")
        nodes = ["vdd"] + [f"m{idx}_{k}" for k in range(1, d.stack)] + [bot]
        body = "vdd"
    for k in range(d.stack):
        if d.typ == "n":
            dn, sn = nodes[k], nodes[k + 1]
        else:
            sn, dn = nodes[k], nodes[k + 1]
        lines.append(f"X{idx}_{k} {dn} {gate} {sn} {body} {d.model} w={d.w:g}u l={d.l:g}u ng={d.ng}")
    return "\n".join(lines)


def deck(devs, corner, vdds=VDDS, outfile="iv.txt"):
    hv = any(d.hv for d in devs)
    parts = [f"* Dulow device study, corner {corner}", spice.lib_lines(corner, hv=hv).rstrip(),
             f".temp {library.TEMP}", ".option gmin=1e-15 abstol=1e-16",
             f"vdd vdd 0 {vdds[0]}"]
    names = []
    for i, d in enumerate(devs):
        for on in (True, False):
            idx = len(names)
            parts.append(_instance(d, on, idx))
            names.append((d, on))
    step = round(vdds[1] - vdds[0], 6) if len(vdds) > 1 else 0.05
    vecs = " ".join(f"i(va{i})" for i in range(len(names)))
    parts += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vdd {vdds[0]} {vdds[-1] + step / 10:.6g} {step:.6g}",
              f"wrdata {outfile} {vecs}", ".endc", ".end", ""]
    return "\n".join(parts), names


def measure(devs, corner, vdds=VDDS, workdir=None):
    """-> {(Dev, on): [abs current per vdd]} at `corner`."""
    workdir = Path(workdir or BUILD / "devices" / corner)
    text, names = deck(devs, corner, vdds)
    spice.run(text, workdir, name=f"devices_{corner}")
    rows = (workdir / "iv.txt").read_text().split("\n")[1:]
    data = [[float(x) for x in r.split()] for r in rows if r.strip()]
    if len(data) != len(vdds):
        raise spice.SpiceError(f"{workdir / 'iv.txt'}: expected {len(vdds)} sweep points, got {len(data)}")
    out = {}
    for k, key in enumerate(names):
        out[key] = [abs(r[k + 1]) for r in data]
    return out


def study(corners=CORNERS, vdds=VDDS, devs=None, workdir=None):
    devs = devs or variants()
    base = Path(workdir or BUILD / "devices")
    return {c: measure(devs, c, vdds, base / c) for c in corners}


# ---------------------------------------------------------------- report

def _e(x):
    return f"{x:.3e}"


def _vi(vdds, v):
    for i, x in enumerate(vdds):
        if abs(x - v) < 1e-9:
            return i
    raise ValueError(f"VDD {v} not in the sweep")


def conclusions(res, vdds, vref):
    """Numbers the report (and sizing) rely on, at VDD = vref."""
    i = _vi(vdds, vref)
    tt = res["tt"]
    n1, p1 = Dev("n", W_REF, LS[0]), Dev("p", W_REF, LS[0])
    c = {"vref": vref}
    c["pn_ratio_tt"] = tt[(p1, True)][i] / tt[(n1, True)][i]
    c["pn_ratio_ss"] = res["ss"][(p1, True)][i] / res["ss"][(n1, True)][i] if "ss" in res else None
    c["strong"] = "p" if c["pn_ratio_tt"] > 1 else "n"
    for t in ("n", "p"):
        ioff = {l: tt[(Dev(t, W_REF, l), False)][i] for l in LS}
        ion = {l: tt[(Dev(t, W_REF, l), True)][i] for l in LS}
        c[f"ioff_min_l_{t}"] = min(ioff, key=ioff.get)
        c[f"ioff_ratio_long_{t}"] = ioff[LS[-1]] / ioff[LS[0]]
        c[f"best_onoff_l_{t}"] = max(LS, key=lambda l: ion[l] / ioff[l])
        c[f"onoff_{t}"] = {l: ion[l] / ioff[l] for l in LS}
        for s in STACKS[1:]:
            d = Dev(t, W_REF, LS[0], stack=s)
            c[f"stack{s}_ion_{t}"] = tt[(d, True)][i] / tt[(Dev(t, W_REF, LS[0]), True)][i]
            c[f"stack{s}_ioff_{t}"] = tt[(d, False)][i] / tt[(Dev(t, W_REF, LS[0]), False)][i]
    return c


def report(res, vdds=VDDS, vref=None) -> str:
    vref = library.VDD if vref is None else vref
    vref = min(vdds, key=lambda v: abs(v - vref))
    i = _vi(vdds, vref)
    cs = [c for c in CORNERS if c in res]
    L = []
    w = L.append
    w("# Device study: sg13_lv_nmos / sg13_lv_pmos in subthreshold")
    w("")
    w("Generated by `python -m dulow.devices` (make target `reports/devices.md`); do not edit.")
    w(f"ngspice, kit corner libraries {', '.join(cs)}, {library.TEMP} C. Ion: |Vgs| = |Vds| = VDD;"
      " Ioff: Vgs = 0, |Vds| = VDD; bulk at the source rail. Currents in A.")
    w(f"Unless a column says otherwise: W = {W_REF:g} um total, L = {LS[0]} um, ng = 1; stacks are"
      " series devices of the same W and L with all gates tied. The reference VDD of the"
      f" per-geometry tables is {vref:.2f} V (the nearest sweep point to the library VDD"
      f" {library.VDD:.2f} V of `dulow/library.py`). Plots: `build/devices/*.png` (not committed).")
    w("")
    n1, p1 = Dev("n", W_REF, LS[0]), Dev("p", W_REF, LS[0])

    w("## 1. Ion and Ioff against VDD, Ion(P)/Ion(N) at equal W/L")
    w("")
    hdr = "| VDD [V] |"
    for c in cs:
        hdr += f" Ion N {c} | Ion P {c} | P/N {c} |"
    hdr += " Ioff N tt | Ioff P tt |"
    hdr += " Ioff N ff | Ioff P ff |" if "ff" in res else ""
    w(hdr)
    w("|" + "---:|" * (hdr.count("|") - 1))
    for k, v in enumerate(vdds):
        row = f"| {v:.2f} |"
        for c in cs:
            a, b = res[c][(n1, True)][k], res[c][(p1, True)][k]
            row += f" {_e(a)} | {_e(b)} | {b / a:.3f} |"
        row += f" {_e(res['tt'][(n1, False)][k])} | {_e(res['tt'][(p1, False)][k])} |"
        if "ff" in res:
            row += f" {_e(res['ff'][(n1, False)][k])} | {_e(res['ff'][(p1, False)][k])} |"
        w(row)
    w("")

    def geom_table(title, devs_of, label):
        w(title)
        w("")
        hdr = f"| type | {label} |" + "".join(f" Ion {c} |" for c in cs if c != "ff") + \
              "".join(f" Ioff {c} |" for c in cs) + " Ion/Ioff tt |"
        w(hdr)
        w("|" + "---|" * 2 + "---:|" * (hdr.count("|") - 3))
        for t in ("n", "p"):
            for lab, d in devs_of(t):
                tt_on, tt_off = res["tt"][(d, True)][i], res["tt"][(d, False)][i]
                row = f"| {t.upper()} | {lab} |"
                row += "".join(f" {_e(res[c][(d, True)][i])} |" for c in cs if c != "ff")
                row += "".join(f" {_e(res[c][(d, False)][i])} |" for c in cs)
                row += f" {tt_on / tt_off:.1f} |"
                w(row)
        w("")

    geom_table(f"## 2. Against L (W = {W_REF:g} um), VDD = {vref:.2f} V",
               lambda t: [(f"{l:g}", Dev(t, W_REF, l)) for l in LS], "L [um]")
    geom_table(f"## 3. Against W (L = {LS[0]} um, ng = 1), VDD = {vref:.2f} V",
               lambda t: [(f"{x:g}", Dev(t, x, LS[0])) for x in WS], "W [um]")
    w("Per um of width (tt): " + "; ".join(
        f"{t.upper()} Ion/W " + ", ".join(f"{res['tt'][(Dev(t, x, LS[0]), True)][i] / x:.2e}" for x in WS)
        for t in ("n", "p")) + " A/um for W = " + ", ".join(f"{x:g}" for x in WS) + " um.")
    w("")
    geom_table(f"## 4. Fingers at the same total W = {W_REF:g} um, VDD = {vref:.2f} V",
               lambda t: [(f"{g}", Dev(t, W_REF, LS[0], ng=g)) for g in NGS], "ng")
    geom_table(f"## 5. Stacks (series devices, gates tied), VDD = {vref:.2f} V",
               lambda t: [(f"{s}", Dev(t, W_REF, LS[0], stack=s)) for s in STACKS], "stack")
    geom_table(f"## 6. Thick-oxide comparison row (sg13_hv_*, L = {HV_LMIN} um), VDD = {vref:.2f} V",
               lambda t: [(f"hv L={HV_LMIN}", Dev(t, W_REF, HV_LMIN, hv=True)),
                          (f"lv L={LS[0]}", Dev(t, W_REF, LS[0]))], "device")

    c = conclusions(res, vdds, vref)
    strong = "PMOS (pull-up)" if c["strong"] == "p" else "NMOS (pull-down)"
    weak = "NMOS (pull-down)" if c["strong"] == "p" else "PMOS (pull-up)"
    w(f"## 7. Answers at VDD = {vref:.2f} V")
    w("")
    w(f"- Stronger network: Ion(P)/Ion(N) at equal W/L = {c['pn_ratio_tt']:.3f} (tt)" +
      (f", {c['pn_ratio_ss']:.3f} (ss)" if c["pn_ratio_ss"] else "") +
      f". The {strong} is the one to stack (forced stacking slows and starves it), the {weak}"
      " is the one to upsize, with fingers rather than width (section 3/4).")
    for t, nm in (("n", "NMOS"), ("p", "PMOS")):
        r = c[f"ioff_ratio_long_{t}"]
        w(f"- {nm}: Ioff(L={LS[-1]:g})/Ioff(L={LS[0]}) = {r:.3f}, i.e. a longer L "
          f"{'lowers' if r < 1 else 'does not lower'} Ioff; the lowest Ioff is at L = "
          f"{c[f'ioff_min_l_{t}']:g} um; the best Ion/Ioff is at L = {c[f'best_onoff_l_{t}']:g} um "
          "(" + ", ".join(f"{l:g}: {c[f'onoff_{t}'][l]:.1f}" for l in LS) + ").")
    for t, nm in (("n", "NMOS"), ("p", "PMOS")):
        w(f"- {nm} stacks, relative to one device: stack of 2 Ion x{c[f'stack2_ion_{t}']:.3f},"
          f" Ioff x{c[f'stack2_ioff_{t}']:.3f}; stack of 3 Ion x{c[f'stack3_ion_{t}']:.3f},"
          f" Ioff x{c[f'stack3_ioff_{t}']:.3f}.")
    w("")
    return "\n".join(L) + "\n"


def plots(res, vdds, outdir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(1, 2, figsize=(10, 4))
    for c in res:
        for t, ls in (("n", "-"), ("p", "--")):
            d = Dev(t, W_REF, LS[0])
            ax[0].semilogy(vdds, res[c][(d, True)], ls, label=f"Ion {t.upper()} {c}")
            ax[0].semilogy(vdds, res[c][(d, False)], ls, alpha=.5, label=f"Ioff {t.upper()} {c}")
        ax[1].plot(vdds, [p / n for p, n in zip(res[c][(Dev("p", W_REF, LS[0]), True)],
                                               res[c][(Dev("n", W_REF, LS[0]), True)])], label=c)
    ax[0].set_xlabel("VDD [V]"); ax[0].set_ylabel("A"); ax[0].legend(fontsize=6)
    ax[1].set_xlabel("VDD [V]"); ax[1].set_ylabel("Ion(P)/Ion(N)"); ax[1].legend()
    fig.tight_layout(); fig.savefig(outdir / "ion_ioff_vdd.png", dpi=100); plt.close(fig)
    fig, ax = plt.subplots(1, 2, figsize=(10, 4))
    i = _vi(vdds, min(vdds, key=lambda v: abs(v - library.VDD)))
    for t in ("n", "p"):
        ax[0].semilogy(LS, [res["tt"][(Dev(t, W_REF, l), False)][i] for l in LS], "o-", label=f"Ioff {t}")
        ax[1].plot(LS, [res["tt"][(Dev(t, W_REF, l), True)][i] / res["tt"][(Dev(t, W_REF, l), False)][i]
                        for l in LS], "o-", label=f"Ion/Ioff {t}")
    for a in ax:
        a.set_xlabel("L [um]"); a.set_xscale("log"); a.legend()
    fig.tight_layout(); fig.savefig(outdir / "vs_l.png", dpi=100); plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="dulow.devices", description=__doc__.split("\n")[0])
    ap.add_argument("--out", default="reports/devices.md")
    ap.add_argument("--plots", default=str(BUILD / "devices"))
    a = ap.parse_args(argv)
    res = study()
    text = report(res)
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(out.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    try:
        plots(res, VDDS, a.plots)
    except ImportError as e:
        print(f"plots skipped: {e}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
