# Model test set-up

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# import the model and the case helpers by their module names
for folder in (ROOT / "model", ROOT / "tests" / "model"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
