"""python -m mesa_clk.characterise"""

import sys

from .run import main

sys.exit(main())
