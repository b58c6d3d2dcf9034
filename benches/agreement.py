#!/usr/bin/env python3
"""Agreement bench: the model bench's measurements, then the transistor loop and the model on one phase step."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.agreement import main_agreement  # noqa: E402

if __name__ == "__main__":
    raise SystemExit(main_agreement())
