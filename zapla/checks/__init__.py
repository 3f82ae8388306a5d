"""Wrappers round the kit's DRC and LVS decks and a KLayout XOR, each returning a real verdict
read from the tool's result database, never from its exit code or console summary alone."""
