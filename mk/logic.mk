# Tacmir logic testbench and reset test

LOGIC_DIR ?= build/logic

.PHONY: logic logic-clean

# Both benches in Icarus, one after the other
logic:
	$(PYTHON) -m tacmir.logic --folder $(LOGIC_DIR)

logic-clean:
	rm -rf $(LOGIC_DIR)
