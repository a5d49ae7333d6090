"""Repository paths (one place)."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC_DIR = ROOT / "spec"
SPEC_CSV = SPEC_DIR / "spec.csv"
CORNERS_CSV = SPEC_DIR / "corners.csv"
BUILD = ROOT / "build"
RESULTS = BUILD / "results"
REPORTS = ROOT / "reports"
DOCS = ROOT / "docs"
