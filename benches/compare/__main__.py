import sys

from benches.compare.run import main

sys.exit(main())
