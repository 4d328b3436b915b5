#!/usr/bin/env python3
# ============================================================================
# driver_post.py  dead time and swing of the driver testbench
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gate_timing  # noqa: E402

# fired periods 7 to 9, after the transducer has settled
SWING_FROM = 1770e-9
SWING_TO   = 2520e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("driver_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    return gate_timing.main([os.path.join(folder, "driver_gates.txt"),
                             "--swing-from", str(SWING_FROM),
                             "--swing-to", str(SWING_TO)])


if __name__ == "__main__":
    sys.exit(main())
