"""Yarlo model agreement bench"""

import sys

# Exit non-zero until the error model exists, so the row stays open rather than passing empty
print("model bench: the error model of the regulator is not built yet, no figure", file=sys.stderr)
sys.exit(1)
