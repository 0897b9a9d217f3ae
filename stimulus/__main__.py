import sys

from .sources import main

sys.exit(main())
