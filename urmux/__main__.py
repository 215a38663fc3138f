"""python -m urmux"""

import sys

from urmux.cli import main

sys.exit(main())
