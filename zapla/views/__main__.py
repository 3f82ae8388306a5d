"""Write every view: python -m zapla.views [OUT_DIR]  (default: the repository, i.e. the
committed lef/, lib/ and verilog/). `make views` runs it; the regeneration test writes to a
scratch folder and compares byte for byte."""
import sys
from pathlib import Path

from zapla.views import write_all

out = write_all(Path(sys.argv[1]) if len(sys.argv) > 1 else None)
for p in out:
    print(f"wrote {p}")
