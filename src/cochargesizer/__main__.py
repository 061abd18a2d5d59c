"""python3 -m cochargesizer: the cochargesizer command."""

import sys

from .cli import main

sys.exit(main())
