"""Standard cells for IHP SG13G2, drawn from hand-written SPICE and the kit's rule values."""

from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
