import sys

from .bench import main
from .measure import TrimError

try:
    sys.exit(main())
except (TrimError, ValueError) as error:
    print(f"trim failed: {error}", file=sys.stderr)
    sys.exit(1)
