import filecmp
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ROOT / "tools" / "schematics"
DRAWN = {"avelo_cmfb.sch"}


def test_committed_schematics_equal_their_generators(tmp_path):
    runs = [
        ["gm.py", str(tmp_path)],
        ["cbias.py", str(tmp_path / "avelo_cbias.sch")],
        ["bias.py", str(tmp_path)],
        ["ls.py", str(tmp_path)],
    ]
    for script, *arguments in runs:
        subprocess.run([sys.executable, str(TOOLS / script), *arguments], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in (ROOT / "cells").glob("avelo_*.s*")
                       if path.name not in DRAWN)
    assert written == committed
    for name in written:
        assert filecmp.cmp(tmp_path / name, ROOT / "cells" / name, shallow=False), name
