"""SG13G2 technology data for Dulow's cell generators (values read from the kit: see rules.py)."""
from .rules import Rule, TechError, layer, lef_value, rule  # noqa: F401
