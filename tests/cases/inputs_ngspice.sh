#!/bin/sh
# ward-stack test case (tests/test_inputs.py): a stand-in for ngspice, placed first on PATH by the tests.
# It answers -v with a version line. Any other call leaves its pid in $INPUTS_MARKS (when set), then prints
# $INPUTS_PRINT and ends, or with no $INPUTS_PRINT sleeps as a long simulation would, under the same pid.
if [ "$1" = "-v" ]; then
    echo "** ngspice-45 : stand-in of tests/test_inputs.py"
    exit 0
fi
if [ -n "$INPUTS_MARKS" ]; then
    : > "$INPUTS_MARKS/$$"
fi
if [ -n "$INPUTS_PRINT" ]; then
    printf '%s\n' "$INPUTS_PRINT"
    exit 0
fi
exec sleep 30
