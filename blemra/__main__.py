import sys

from blemra.cli import main

sys.exit(main())
