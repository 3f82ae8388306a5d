"""Characterisation: ngspice benches on extracted netlists, at the kit's corners."""
