# -----------------------------------------------------------------------------
# __main__.py
# Entry point for python -m wearout
# -----------------------------------------------------------------------------
import sys

from wearout.cli import main

sys.exit(main())
