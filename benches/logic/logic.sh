#!/usr/bin/env bash
# Logic bench
set -uo pipefail
cd "$(dirname "$0")/../.."

work=$(realpath -m "${SIGNOFF_DIR:-build/logic_bench}")
mkdir -p "$work"

# Build the bench and the reset test from the sources
echo "logic: building in $work"
if ! make -s -C tests/logic bench reset BUILD="$work/build" JOBS=1; then
  echo "logic: build failed" >&2
  exit 1
fi

# Run the bench around the model
echo "logic: running the logic bench"
"$work/build/logic_bench" > "$work/bench.log" 2>&1
status=$?
cat "$work/bench.log"
if ! grep -q "^failures = [0-9][0-9]*$" "$work/bench.log"; then
  echo "logic: the bench stopped without a failure count (exit $status)" >&2
  exit 1
fi

# Run the reset test in Icarus
echo "logic: running the reset test"
vvp -n "$work/build/reset_test.vvp" > "$work/reset.log" 2>&1
status=$?
cat "$work/reset.log"
if [ $status -ne 0 ] || ! grep -q "^reset_unknowns = [0-9][0-9]*$" "$work/reset.log"; then
  echo "logic: the reset test stopped without a count (exit $status)" >&2
  exit 1
fi
echo "logic: done"
