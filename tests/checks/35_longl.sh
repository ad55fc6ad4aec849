# The long-L trade (specification S3.9), sourced by tests/run.sh after 30_sim: each lp
# variant next to its base cell (leakage, area, delay) in reports/longl.md.
run longl_report tclsh scripts/longl_report.tcl "$BUILD" reports/longl.md
