"""Characterisation of the pv_ cells: NLDM Liberty (tt, ss) and Verilog models.

Run ``python3 -m pavelint.char.run``; see run.py for the steps.
"""
