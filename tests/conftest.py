"""Test set-up."""
import os
import sys
from pathlib import Path

# Import odcw from this tree, also in subprocesses, because an editable install may point at
# another clone of the project.
SRC = str(Path(__file__).resolve().parents[1] / "src")
sys.path.insert(0, SRC)
os.environ["PYTHONPATH"] = os.pathsep.join(p for p in (SRC, os.environ.get("PYTHONPATH")) if p)
