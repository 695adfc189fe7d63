"""usage: python3 tools/signoff_cells.py BUILD_DIR [cell ...]  (scratch driver until `pavelint signoff` exists)"""
import sys, time; sys.path.insert(0,'.')
from pathlib import Path
from pavelint.template import load
from pavelint.signoff import run
t=load('cells/template.toml'); t0=time.time()
recs, arr = run.run(Path('cells'), Path(sys.argv[1]), t, only=sys.argv[2:] or None)
print(run.report(recs, arr, t)); print(time.time()-t0)
