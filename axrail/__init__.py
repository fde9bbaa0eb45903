"""Standard cells for IHP SG13G2, drawn from hand-written SPICE and the kit's rule values."""

KIT = "ihp-sg13g2"
