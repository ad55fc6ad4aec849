# Gates that fail closed, sourced by tests/run.sh: tests/garble/run.sh
# damages a copy of each gate's input (missing, empty, truncated, one line
# garbled) and runs the gate on it; a gate that passes a damaged input is
# a row of the list of figures not yet met (target garble), the harness
# failing to run is a failure here.
run garble tests/garble/run.sh "$BUILD"
