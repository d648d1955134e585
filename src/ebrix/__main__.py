import sys

from ebrix.cli import main

sys.exit(main())
