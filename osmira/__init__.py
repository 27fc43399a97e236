"""Security cells for IHP SG13G2."""

from pathlib import Path

PACKAGE = Path(__file__).resolve().parent
ROOT = PACKAGE.parent
CELLS = ["osm_pufsw_2", "osm_arb_2"]
