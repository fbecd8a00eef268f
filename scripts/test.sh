#!/usr/bin/env bash
# Crevo test suite
set -uo pipefail
cd "$(dirname "$0")/.."

passed=0
failed=0
run() {
  local name=$1
  shift
  echo "test: $name"
  if "$@"; then
    passed=$((passed + 1))
    echo "test: $name passed"
  else
    failed=$((failed + 1))
    echo "test: $name FAILED"
  fi
}

run build make -s build
run model make -s model-test
run unit make -s unit
run logic make -s logic
run signoff make -s signoff

echo "suites: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
