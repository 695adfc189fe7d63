"""Arithmetic cells: CDL reader, switch-level enumeration, adder error models."""
