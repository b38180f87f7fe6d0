# Verilator model of the logic harness, rebuilt whenever the RTL changes
LOGIC_HARNESS := build/logic/verilator/harness

.PHONY: logic
all: logic
logic: $(LOGIC_HARNESS)

$(LOGIC_HARNESS): $(wildcard rtl/*.sv) tests/logic/harness.sv tests/logic/run.py
	$(PYTHON) tests/logic/run.py build
