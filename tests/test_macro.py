"""The dulow_acc16 macro (brief M1, P1).

* Streams: Icarus runs macro/dulow_acc16_gl.v with the cells' Verilog models (lib/verilog/dulow.v)
  on the streams in tests/cases/acc16/ (made by gen_streams.py); every cycle, bit for bit, the sum
  equals a Python reference of the running sum (also checked mid-cycle, to see the async clear).
* DRC: the kit deck (--no_density) reports zero violations on build/macro/dulow_acc16.gds.
* LVS: the kit deck (deep) matches the layout against macro/dulow_acc16.cdl (written from the netlist).
"""
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from dulow import tile
from dulow.kit import REPO, BUILD, eda_python, klayout_tech

from .committed import committed

N = 16
TOP = f"dulow_acc{N}"
CASES = REPO / "tests" / "cases" / "acc16"
MODELS = REPO / "lib" / "verilog" / "dulow.v"
GL = REPO / "macro" / f"{TOP}_gl.v"
BEH = REPO / "macro" / f"{TOP}.v"
CDL = REPO / "macro" / f"{TOP}.cdl"
LEF = REPO / "macro" / f"{TOP}.lef"
GDS = BUILD / "macro" / f"{TOP}.gds"
KINDS = ("random", "all_ones", "alternating", "overflow_wrap", "reset_mid")


def read_stream(path: Path):
    out = []
    for no, line in enumerate(path.read_text().splitlines(), 1):
        s = line.split("//")[0].strip()
        if not s:
            continue
        m = re.fullmatch(r"([01])_([0-9a-fA-F]{4})", s)
        if not m:
            raise ValueError(f"{path}:{no}: bad sample {s!r} (want R_XXXX)")
        out.append((int(m.group(1)), int(m.group(2), 16)))
    return out


def reference(samples, n=N):
    """(mid, end) of sum per cycle: mid is after the async clear, end after the rising clk."""
    s, out = None, []
    for rst_n, x in samples:
        if not rst_n:
            s = 0
            out.append((0, 0))
        else:
            mid = s
            s = None if s is None else (s + x) % (1 << n)
            out.append((mid, s))
    return out


def run_streams(sources, workdir: Path, top=TOP):
    """Compile the testbench with `sources`, run every stream; return {stream: [mismatch lines]}."""
    workdir.mkdir(parents=True, exist_ok=True)
    exe = workdir / "tb.vvp"
    cmd = ["iverilog", "-g2012", "-gspecify", f"-DDUT={top}", f"-Ptb.N={N}", "-o", str(exe),
           str(CASES / "tb_acc.v")] + [str(s) for s in sources]
    r = subprocess.run(cmd, capture_output=True, text=True)
    assert r.returncode == 0, f"iverilog failed: {' '.join(cmd)}\n{r.stdout}\n{r.stderr}"
    result = {}
    for st in sorted(CASES.glob("*.mem")):
        out = workdir / f"{st.stem}.txt"
        r = subprocess.run(["vvp", "-n", str(exe), f"+stream={st}", f"+out={out}"],
                           capture_output=True, text=True, timeout=600)
        assert r.returncode == 0 and "DONE" in r.stdout, f"vvp failed on {st}:\n{r.stdout}\n{r.stderr}"
        got = out.read_text().split()
        exp = reference(read_stream(st))
        assert len(got) == 2 * len(exp), f"{st.name}: {len(got)} values logged, expected {2 * len(exp)}"
        bad = []
        for k, (mid, end) in enumerate(exp):
            for tag, want, have in (("mid", mid, got[2 * k]), ("end", end, got[2 * k + 1])):
                if want is None:
                    continue
                if have != format(want, f"0{N}b"):
                    bad.append(f"cycle {k} {tag}: got {have} want {format(want, f'0{N}b')}")
        result[st.name] = bad
    return result


def _assert_streams(result):
    msgs = [f"{s}: {len(b)} mismatches, first: {b[:3]}" for s, b in result.items() if b]
    assert not msgs, "\n".join(msgs)


@pytest.mark.brief("P1")
def test_streams_are_generated_and_cover_the_cases(tmp_path):
    sys.path.insert(0, str(CASES))
    try:
        import gen_streams
    finally:
        sys.path.pop(0)
    gen_streams.main(tmp_path)
    for f in CASES.glob("*.mem"):
        assert (tmp_path / f.name).read_text() == f.read_text(), f"{f} differs from gen_streams.py output"
    names = {f.stem for f in CASES.glob("*.mem")}
    assert names == set(KINDS)
    samples = {k: read_stream(CASES / f"{k}.mem") for k in KINDS}
    assert sum(len(s) for s in samples.values()) >= 10000
    assert all(x == 0xFFFF for r, x in samples["all_ones"][2:])
    wraps = 0
    for kind, s in samples.items():
        acc = 0
        for r, x in s:
            if r and acc + x >= 1 << N:
                wraps += 1
            acc = 0 if not r else (acc + x) % (1 << N)
    assert wraps > 1000
    mid = samples["reset_mid"]
    assert sum(1 for r, _ in mid[2:] if r == 0) >= 10


@pytest.mark.brief("M1")
def test_netlists_are_current(tmp_path):
    nl = tile.build_netlist(N, 4)
    tile.write_gl_verilog(nl, tmp_path / "gl.v")
    tile.write_behavioural(nl, tmp_path / "beh.v")
    assert (tmp_path / "gl.v").read_text() == GL.read_text(), f"{GL} is stale: run make macro"
    assert (tmp_path / "beh.v").read_text() == BEH.read_text(), f"{BEH} is stale: run make macro"


def test_regenerated_views_equal_committed():
    """The tiler's views (netlists, LVS schematic, LEF) as this run's build regenerated them
    (`make` tiles the macro from the cell layouts and CDL into macro/) equal the committed
    macro/ files, as the library views do (test_lib.py); the build is not repeated here."""
    assert GDS.exists(), "the macro layout is built by `make` (build/macro/)"
    names = [f"{TOP}.v", f"{TOP}_gl.v", f"{TOP}.cdl", f"{TOP}.lef"]
    bad = [f"macro/{n}" for n in names if (REPO / "macro" / n).read_text() != committed(f"macro/{n}")]
    assert not bad, f"the build's macro views differ from the committed ones: {bad} (commit them)"


@pytest.mark.brief("M1")
def test_behavioural_model_streams(tmp_path):
    _assert_streams(run_streams([BEH], tmp_path))


@pytest.mark.brief("P1")
def test_gate_level_streams(tmp_path):
    assert MODELS.exists(), f"cell Verilog models missing: {MODELS} (the views stage builds it)"
    _assert_streams(run_streams([MODELS, GL], tmp_path))


@pytest.mark.brief("P1")
def test_gate_level_catches_a_wrong_netlist(tmp_path):
    """The stream check is not vacuous: a netlist with two carry nets swapped must fail it."""
    assert MODELS.exists(), f"cell Verilog models missing: {MODELS}"
    bad = tmp_path / "bad_gl.v"
    bad.write_text(GL.read_text().replace(".CI(c5)", ".CI(c6)", 1).replace(".CO(c6)", ".CO(c5)", 1))
    assert bad.read_text() != GL.read_text()
    result = run_streams([MODELS, bad], tmp_path / "run")
    assert any(result.values()), "a broken carry chain passed the stream test"


# ------------------------------------------------------------------------------ DRC and LVS
def _kit(script: str) -> Path:
    sub = "drc" if script == "run_drc.py" else "lvs"
    return klayout_tech() / sub / script


@pytest.mark.brief("M1")
def test_macro_views_exist():
    for f in (GDS, LEF, CDL):
        assert f.exists(), f"{f} missing: run make macro"
    text = LEF.read_text()
    m = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    assert m and "CLASS BLOCK" in text
    w, h = float(m.group(1)), float(m.group(2))
    assert abs(w / 0.48 - round(w / 0.48)) < 1e-6 and abs(h / 3.78 - round(h / 3.78)) < 1e-6
    for p in ["clk", "rst_n", "VDD", "VSS"] + [f"x[{i}]" for i in range(N)] + [f"sum[{i}]" for i in range(N)]:
        assert f"PIN {p}\n" in text, f"{LEF}: no PIN {p}"


def signal_pins_off_metal2(lef_text: str) -> list:
    """Signal pins of the macro LEF with a PORT shape on a layer other than Metal2 (brief M1:
    signal pins on Metal2 at the macro edge; the edge is signoff.grid_check's)."""
    bad = []
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", lef_text, re.S | re.M):
        if re.search(r"USE (POWER|GROUND)", body):
            continue
        layers = sorted(set(re.findall(r"LAYER (\w+)", body)))
        if layers != ["Metal2"]:
            bad.append(f"pin {name} on {', '.join(layers) or 'no layer'}")
    return bad


@pytest.mark.brief("M1")
def test_macro_signal_pins_on_metal2():
    text = LEF.read_text()
    pins = re.findall(r"^  PIN (\S+)$", text, re.M)
    assert len(pins) == 2 * N + 4, pins
    assert signal_pins_off_metal2(text) == []
    # one pin moved to Metal3 in a copy: named, the others pass
    moved = re.sub(r"(  PIN x\[3\]\n(?:(?!  END).*\n)*?\s*LAYER )Metal2", r"\1Metal3", text, count=1)
    assert signal_pins_off_metal2(moved) == ["pin x[3] on Metal3"]


@pytest.mark.brief("M1")
def test_macro_drc(tmp_path):
    assert GDS.exists(), f"{GDS} missing: run make macro"
    run = BUILD / "macro" / "drc"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    cmd = [eda_python(), str(_kit("run_drc.py")), f"--path={GDS}", f"--topcell={TOP}",
           f"--run_dir={run}", "--no_density"]
    t = time.time()
    r = subprocess.run(cmd, capture_output=True, text=True)
    (run / "invocation.txt").write_text(" ".join(cmd) + f"\nrc={r.returncode} seconds={time.time() - t:.1f}\n")
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    dbs = list(run.glob("*.lyrdb"))
    assert dbs, f"no DRC report in {run}"
    count = sum(x.read_text().count("<item>") for x in dbs)
    assert count == 0, f"{count} DRC violations, see {dbs}"


def _run_lvs(gds: Path, run: Path):
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    cmd = [eda_python(), str(_kit("run_lvs.py")), f"--layout={gds}", f"--netlist={CDL}",
           f"--topcell={TOP}", f"--run_dir={run}", "--run_mode=deep"]
    t = time.time()
    r = subprocess.run(cmd, capture_output=True, text=True)
    log = r.stdout + r.stderr
    (run / "invocation.txt").write_text(" ".join(cmd) + f"\nrc={r.returncode} seconds={time.time() - t:.1f}\n")
    (run / "run.log").write_text(log)
    assert r.returncode == 0, log[-3000:]
    if "Congratulations! Netlists match." in log and "Netlists don't match" not in log:
        return True
    assert "Netlists don't match" in log, "LVS gave no verdict:\n" + log[-3000:]
    return False


@pytest.mark.brief("M1")
def test_macro_lvs():
    assert GDS.exists() and CDL.exists(), "run make macro"
    assert _run_lvs(GDS, BUILD / "macro" / "lvs"), f"LVS mismatch, see {BUILD / 'macro' / 'lvs'}"


@pytest.mark.brief("M1")
def test_macro_lvs_catches_an_open(tmp_path):
    """Planted fault: the macro with three Via2 cuts removed must not match."""
    import klayout.db as db
    assert GDS.exists() and CDL.exists(), "run make macro"
    ly = db.Layout()
    ly.read(str(GDS))
    top = ly.cell(TOP)
    v2 = top.shapes(ly.layer(29, 0))
    gone = [s for s in v2.each()][:3]
    assert len(gone) == 3
    for s in gone:
        v2.erase(s)
    bad = tmp_path / "open.gds"
    ly.write(str(bad))
    assert not _run_lvs(bad, tmp_path / "lvs"), "LVS matched a macro with three vias removed"


@pytest.mark.brief("M1")
def test_tiler_bad_input_names_the_file_and_writes_nothing(tmp_path):
    """A cell GDS that is not a layout: the tiler stops naming it and leaves no views behind."""
    gds_dir = tmp_path / "gds"
    gds_dir.mkdir()
    bad = gds_dir / "dulow_fa_1.gds"
    bad.write_text("not a GDS file\n")
    out = tmp_path / "macro"
    cdl = tmp_path / "cells.cdl"
    cdl.write_text("".join(f".SUBCKT {c} {' '.join(p)} VDD VSS\n.ENDS\n" for c, p in (
        ("dulow_fa_1", "A B CI CO S".split()), ("dulow_dfrbp_1", "D CLK RESET_B Q Q_N".split()),
        ("dulow_buf_2", "A X".split()))))
    r = subprocess.run([sys.executable, "-m", "dulow.tile", "--bits", "4", "--gds-dir", str(gds_dir),
                        "--cdl", str(cdl), "--macro-dir", str(out), "--out-gds", str(tmp_path / "m.gds")],
                       capture_output=True, text=True, cwd=REPO)
    assert r.returncode == 1
    assert str(bad) in r.stderr, r.stderr
    assert not (tmp_path / "m.gds").exists()
    assert not (out / "dulow_acc4.lef").exists() and not (out / "dulow_acc4.cdl").exists()
    assert not list(out.glob("*.tmp*"))
