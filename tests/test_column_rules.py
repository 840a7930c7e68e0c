import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/column.gds"


def test_drawn_column_meets_own_rule_check():
    # make test builds the GDS first, so a missing one fails here
    assert GDS.exists(), f"{GDS} is not built"
    result = subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), str(GDS)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    counts = {name: float(value) for name, value in figures.items() if name.endswith("_violations")}
    assert len(counts) == 6, result.stdout
    assert all(count == 0 for count in counts.values()), result.stdout
