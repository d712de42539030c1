"""Post script for the testbenches that have no other: refuse a run whose operating point came from ngspice's
transient fallback, which need not be a DC solution."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import benchlog  # noqa: E402
from benchlog import BenchLogError  # noqa: E402


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        benchlog.operating_point(benchlog.log_path(argv).read_text())
    except (OSError, BenchLogError) as error:
        return benchlog.fail("operating point", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
