"""Entry point of python -m ward_stack."""

import sys

from .cli import main

sys.exit(main())
