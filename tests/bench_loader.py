"""The bench scripts in benches/ are programs, not a package; the tests load each one as a module by path."""
import importlib.util
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load_bench(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
