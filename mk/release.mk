# Releases (specification S1.3): `make release VERSION=x.y` tags HEAD as vx.y only when
# a clean `make test` (.ci/run, on 2 cores) passes on a clean tree and the
# list of figures not yet met (reports/unmet.md) is empty; otherwise it
# refuses with the list and exits non-zero (scripts/release.sh).
# (the make test inside runs as from a shell, not under this make's jobs)
release:
	@env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL bash scripts/release.sh "$(VERSION)"

.PHONY: release
