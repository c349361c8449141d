import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_runner(bench):
    """The command bench's benches/BENCH/run.py as a module."""
    spec = importlib.util.spec_from_file_location(f"{bench}_run", ROOT / "benches" / bench / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
