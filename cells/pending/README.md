# Netlists whose layout is not drawn yet

`pv_fa_mirror.cdl` (28T conventional mirror adder with output inverters) and `pv_cmp42.cdl`
(exact 4:2 compressor, two flattened mirror adders) are hand-written netlists that the
switch-level enumeration and the error analysis use (`pavelint.arith`), but they have no
layout source yet, so they are not library cells: no LEF, Liberty or sign-off. Three drawing
attempts of the mirror adder in the 2.38 µm row ran out of li1/met1 routing lanes (the notes
of the attempts are in the closing note of the session); a cell moves up to `cells/` when its
`NAME.py` is signed off.

`pv_cmp42.py` is a drawn layout (40 sites, 18.40 × 2.38 µm = 43.8 µm²): between taps it is
Magic/KLayout clean and matches its CDL in LVS, but two of them side by side in the abutment
array put diffusion more than 15 µm from a tap (LU.2/LU.3, 72 Magic errors), and a 40-site
cell does not fit between the blocks' taps (12 µm apart). It waits here until it is narrower
than about 32 sites or the tap scheme is settled; move it (with its CDL) to `cells/` to
build it.
