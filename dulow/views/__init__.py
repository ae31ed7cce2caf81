"""Shared helpers of the characteriser and the view writers.

Liberty Boolean expressions ("!(A&B)", "A^B", "(A0&!S)|(A1&S)", "A'", "1"): parse,
evaluate, print as Liberty or Verilog. Precedence (high to low): ! and postfix ', ^, & (or * or
juxtaposition), | (or +)."""
import itertools
import re


class ExprError(ValueError):
    pass


_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


def _tokens(text):
    out, pos = [], 0
    text = text.rstrip()
    while pos < len(text):
        m = _TOK.match(text, pos)
        if m.group(1):
            out.append(("id", m.group(1)))
        elif m.group(2):
            out.append(("const", int(m.group(2))))
        elif m.group(3) in "!'&*|+^()":
            out.append(("op", m.group(3)))
        else:
            raise ExprError(f"bad character {m.group(3)!r} in {text!r}")
        pos = m.end()
    return out


def parse(text):
    """-> AST: ('id', name) | ('const', 0/1) | ('not', a) | ('and'|'or'|'xor', a, b)."""
    toks = _tokens(text)
    i = 0

    def peek():
        return toks[i] if i < len(toks) else (None, None)

    def take():
        nonlocal i
        i += 1
        return toks[i - 1]

    def primary():
        t = peek()
        if t == ("op", "!"):
            take()
            a = ("not", primary())
        elif t == ("op", "("):
            take()
            a = orx()
            if take() != ("op", ")"):
                raise ExprError(f"missing ')' in {text!r}")
        elif t[0] in ("id", "const"):
            a = take()
        else:
            raise ExprError(f"unexpected {t[1]!r} in {text!r}")
        while peek() == ("op", "'"):
            take()
            a = ("not", a)
        return a

    def xorx():
        a = primary()
        while peek() == ("op", "^"):
            take()
            a = ("xor", a, primary())
        return a

    def andx():
        a = xorx()
        while True:
            t = peek()
            if t in (("op", "&"), ("op", "*")):
                take()
                a = ("and", a, xorx())
            elif t[0] in ("id", "const") or t in (("op", "!"), ("op", "(")):
                a = ("and", a, xorx())
            else:
                return a

    def orx():
        a = andx()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            a = ("or", a, andx())
        return a

    if not toks:
        raise ExprError("empty expression")
    ast = orx()
    if i != len(toks):
        raise ExprError(f"trailing {toks[i][1]!r} in {text!r}")
    return ast


def variables(ast, acc=None):
    acc = [] if acc is None else acc
    if ast[0] == "id":
        if ast[1] not in acc:
            acc.append(ast[1])
    elif ast[0] != "const":
        for a in ast[1:]:
            variables(a, acc)
    return acc


def evaluate(ast, env):
    k = ast[0]
    if k == "id":
        return int(env[ast[1]])
    if k == "const":
        return ast[1]
    if k == "not":
        return 1 - evaluate(ast[1], env)
    a, b = evaluate(ast[1], env), evaluate(ast[2], env)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[k]


def to_verilog(ast):
    k = ast[0]
    if k == "id":
        return ast[1]
    if k == "const":
        return f"1'b{ast[1]}"
    if k == "not":
        return f"~{to_verilog(ast[1])}" if ast[1][0] in ("id", "const") else f"~({to_verilog(ast[1])})"
    op = {"and": "&", "or": "|", "xor": "^"}[k]
    return f"({to_verilog(ast[1])} {op} {to_verilog(ast[2])})"


def state_expr(state: dict) -> str:
    """{'A': 1, 'B': 0} -> 'A&!B' (Liberty `when`); '' for no variables."""
    return "&".join(("" if v else "!") + k for k, v in state.items())


def states(inputs):
    """All input combinations, in binary order with the first input as the MSB."""
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


# ---------------------------------------------------------------- layout facts

def gds_path(name: str):
    from ..kit import BUILD
    return BUILD / "gds" / f"{name}.gds"


def cell_width(cell) -> float:
    """Cell width in um: the prBoundary (189/4) of build/gds/<cell>.gds when the layout exists,
    else an estimate (recipe `sites`, or one site per transistor pair plus one)."""
    from .. import library
    p = gds_path(cell.name)
    if p.exists():
        import klayout.db as db
        ly = db.Layout()
        ly.read(str(p))
        top = ly.cell(cell.name)
        if top is None:
            raise ValueError(f"{p}: no top cell {cell.name}")
        bb = top.dbbox_per_layer(ly.layer(189, 4))
        if bb.empty():
            raise ValueError(f"{p}: cell {cell.name} has no prBoundary (189/4)")
        return round(bb.width(), 3)
    sites = cell.recipe.get("sites") or max(2, (len(cell.mos) + 1) // 2 + 1)
    return round(sites * library.SITE_WIDTH, 3)


def cell_area(cell) -> float:
    from .. import library
    return round(cell_width(cell) * library.ROW_HEIGHT, 4)
