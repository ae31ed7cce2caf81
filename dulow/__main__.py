"""`python -m dulow <command> [args]`: one subcommand per stage, each a module's cli(argv).

Add a stage by adding a line to COMMANDS: name -> (module, help).
"""
import argparse
import importlib
import sys

COMMANDS = {
    "supply": ("dulow.supply", "lowest VDD with t_FO4 <= 20 us for an inverter netlist"),
    "devices": ("dulow.devices", "device study -> reports/devices.md"),
    "sizing": ("dulow.sizing", "gate sizing search -> reports/sizing.md"),
    "tile": ("dulow.tile", "accumulator macro dulow_acc<N> (--bits N) -> macro/, build/macro/"),
}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog="dulow", description="Dulow stages")
    ap.add_argument("command", choices=sorted(COMMANDS),
                    help="; ".join(f"{k}: {v[1]}" for k, v in sorted(COMMANDS.items())))
    ap.add_argument("args", nargs=argparse.REMAINDER)
    a = ap.parse_args(argv[:1])
    mod = importlib.import_module(COMMANDS[a.command][0])
    fn = getattr(mod, "cli", None) or getattr(mod, "main")
    return fn(argv[1:]) or 0


if __name__ == "__main__":
    sys.exit(main())
