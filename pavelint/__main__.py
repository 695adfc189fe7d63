"""python3 -m pavelint ..."""
import sys

from .cli import main

sys.exit(main())
