import sys

from howler_trim.measure import TrimError

from .bench import main

try:
    sys.exit(main())
except (TrimError, ValueError, OSError, KeyError) as error:
    print(f"model bench failed: {error}", file=sys.stderr)
    sys.exit(1)
