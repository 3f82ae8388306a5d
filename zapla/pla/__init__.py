"""PLA personalities: read and write the Berkeley format, equations in, a multi-output two-level
minimiser, an exhaustive verifier and Verilog out. Background on automated PLA design systems:
../shared/reference/001_ebfe3774a8e6f46c.txt (Powell, Iodice and Friedman)."""
from .personality import Personality, PlaError, format_pla, parse_pla, read_pla, write_pla

__all__ = ["Personality", "PlaError", "format_pla", "parse_pla", "read_pla", "write_pla"]
