#!/usr/bin/env python3
"""Model bench: block measurements at the corner, the model's tables, and its runs."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.bench import main_model  # noqa: E402

if __name__ == "__main__":
    raise SystemExit(main_model())
