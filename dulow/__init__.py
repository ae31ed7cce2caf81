"""Dulow: low-leakage subthreshold standard cells for IHP SG13G2."""
__version__ = "0.1.0"
