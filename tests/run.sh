#!/usr/bin/env bash
# The project's own tests: the search logic in Icarus, the bench measurements, the centroid check
# of the drawn DAC array, and the design review's bounds on bench figures (which read the sign-off
# run that make test makes first).
set -euo pipefail
cd "$(dirname "$0")/.."

make -s test-sar
python3 -m unittest discover -s tests -p 'test_*.py'
python3 layout/centroid.py build/gds/dac_array.gds build/gds/mixer_core.gds build/gds/lo_divider.gds
python3 tests/review_figures.py
