"""PLA personalities: read and write the Berkeley format, equations in, a multi-output two-level
minimiser, an exhaustive verifier and Verilog out. Background on automated PLA design systems:
Automated CPLA design system (Powell, Iodice and Friedman), section 3."""
from .personality import Personality, PlaError, format_pla, parse_pla, read_pla, write_pla

__all__ = ["Personality", "PlaError", "format_pla", "parse_pla", "read_pla", "write_pla"]
