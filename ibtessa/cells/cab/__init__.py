"""Configurable analog block (CAB): the Gm-C-opamp integrator of transconductor, op-amp,
capacitor arrays and bias; its array-level netlist is written by the compiler (ibtessa/compiler/array.py)."""
