"""Ibtessa: a compiler for a field-programmable Gm-C analog array on SKY130."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
BENCHES = ROOT / "benches"
SPEC = ROOT / "spec"
XSCHEM = ROOT / "xschem"
