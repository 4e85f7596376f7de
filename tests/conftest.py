import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))


def run_command(script, *args):
    return subprocess.run([sys.executable, f"scripts/{script}", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines())}
