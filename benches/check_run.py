#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jacl import provenance

# cells that the deck must find as transistors, all leaf blocks by default
provenance.check_run(cells=tuple(sys.argv[1:]) or provenance.LEAF_CELLS)
