"""python -m mesa_audit"""

import sys

from .cli import main

sys.exit(main())
