# Originality (specification S10.1), sourced by tests/run.sh: every ils_hd cell XORed
# against every kit cell of its width, in four orientations; fails on a match.
run originality checks/originality.sh "$BUILD" $CELLS
