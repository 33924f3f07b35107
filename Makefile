# tsense build, tests and sign-off, run from the project root

PYTHON ?= python3
CONFIG := signoff/tsense.toml

.PHONY: all setup reading trim test signoff check clean

all: rtl

include mk/rtl.mk
include mk/layout.mk

# Python packages that the measurements, the trim and the tests import
setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# the main job: one conversion of the whole circuit at typical, 25 C, with its reading
reading: setup rtl
	signoff sim $(CONFIG) conversion --corner typical --at temp=25

# regenerates the committed typical trim from block benches at the typical corner
trim: setup
	$(PYTHON) -m tsense.trim --folder build/trim

test: setup rtl
	$(PYTHON) -m pytest -q tests

signoff: setup rtl
	signoff run $(CONFIG); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

# the test command of the README and of CI
check: test signoff

clean:
	rm -rf build
