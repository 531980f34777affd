"""TARGE: retargets dual-rail and pass-transistor standard cells on SKY130."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
"""The project's root: rules/, templates/ and cells/ are read from here."""
