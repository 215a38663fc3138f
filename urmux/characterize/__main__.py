"""Characterisation entry point"""

import sys

from urmux.characterize.run import main

sys.exit(main())
