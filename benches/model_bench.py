import runpy
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(root / "trim"), str(root / "benches")]
runpy.run_module("howler_model", run_name="__main__")
