"""Entry point: python -m kotile.characterise."""

import sys

from .run import main

sys.exit(main())
