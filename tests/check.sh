#!/usr/bin/env bash
# The project's test command: build, unit tests, logic benches, then the whole sign-off run.
set -uo pipefail
cd "$(dirname "$0")/.."
start=$(date +%s)
export SPICE_USERINIT_DIR="$PWD/benches/ngspice"
export TMPDIR=/tmp

# BUILD AND UNIT TESTS
make meas cosim model-build clock-test loop-test model-test || exit 1

# SIGN-OFF
signoff run signoff/pll.toml
verdict=$?

# COST OF EACH BENCH AND CORNER
echo
python3 benches/cost.py build/signoff/pll || echo "cost table not made"

# OPEN ITEMS AND TIME
echo
echo "signoff/pending:"
cat signoff/pending
end=$(date +%s)
echo
echo "total time: $(( (end - start) / 60 )) min $(( (end - start) % 60 )) s"
exit $verdict
