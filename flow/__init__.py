"""pavelint block flow (issue 5): P&R, sign-off and timing of blocks built from pv_ cells.

Entry point: ``python3 -m flow.blocks [NAME ...]`` (list of blocks: flow/blocks/__init__.py).

  flow/pnr.tcl        OpenROAD script (env-var parameters)
  flow/sta.tcl        OpenSTA script, tt + ss corners
  flow/def2gds.py     DEF + cell GDS -> block GDS (KLayout)
  flow/lvs.py         netgen: extracted block vs OpenROAD Verilog + cell CDLs
  flow/allcells.py    generates flow/blocks/all_cells.v from lib/pv.lef + cells/*.cdl
  flow/synth.py       Yosys (+ ABC on our Liberty), flow/yosys/*_map.v
  flow/sim.py         Icarus gate-level simulation (tests/test_blocks.py)
  flow/arith_ref.py   reference arithmetic from pavelint.arith.functions
  flow/png.py         block pictures (KLayout LayoutView)
  flow/run.py         driver; flow/report.py writes reports/blocks.md
"""
