# Routed conversion logic and its typical power pass, run from the project root into build/flow

PYTHON ?= python3

.PHONY: flow

# SIGNOFF_DIR is dropped so that a shell left inside a sign-off run still writes to build/flow.
flow:
	env -u SIGNOFF_DIR $(PYTHON) -m tsense.flow_report
