# fukrel entry point

import sys

from fukrel.cli import main

sys.exit(main())
