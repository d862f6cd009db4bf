#!/bin/bash
# Project test run
set -uo pipefail
cd "$(dirname "$0")/.."

# Build the logic for co-simulation
echo "test: building the sequencer"
make rtl || exit 1

# Draw the core and measure the project's own layout rules on it
echo "test: drawing the mirror and the replica core"
make layout || exit 1
status=0
echo "test: layout rules of the drawn blocks"
make rules || status=1
echo "test: unit tests of the rule script and the model"
python3 -m pytest -q tests/test_rules.py tests/test_model.py tests/test_comparator_runs.py || status=1

# Sign off every configuration
mkdir -p build/logs
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    name=$(basename "$config" .toml)
    echo "test: signoff run $config"
    signoff run "$config" 2>&1 | tee "build/logs/signoff-$name.log"
    code=${PIPESTATUS[0]}
    verdict=$(tail -n 1 "build/logs/signoff-$name.log")
    echo "test: $name ended with '$verdict' (exit $code)"
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ "$code" -eq 0 ] || status=1 ;;
        *) status=1 ;;
    esac
done

# Show what is still open
echo "test: open items in signoff/pending"
cat signoff/pending
exit $status
