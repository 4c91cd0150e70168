"""python -m wisket, which runs the package that lies on the path first."""

import sys

from .cli import main

sys.exit(main())
