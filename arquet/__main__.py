import sys

from arquet.cli import main

sys.exit(main())
