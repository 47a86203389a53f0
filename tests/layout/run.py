import sys
from pathlib import Path

import pytest

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

# klayout -r ignores a script's exit status unless it leaves by sys.exit
sys.exit(int(pytest.main(["-q", "-p", "no:cacheprovider", str(ROOT / "tests" / "layout")])))
