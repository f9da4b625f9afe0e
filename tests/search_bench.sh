#!/bin/sh
# Usage: tests/search_bench.sh
# Runs the cocotb bench of the search logic in build/venv and prints its
# failure count. Exits non-zero only when the bench cannot run.
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
python=$root/build/venv/bin/python

if [ ! -x "$python" ]; then
    echo "search_bench: $python is missing, make venv builds it" >&2
    exit 1
fi

exec timeout 600 "$python" "$root/tests/search_bench/run.py"
