# Tacmir logic through the stock OpenROAD flow

.PHONY: flow

# Route the logic into build/flow and print its slack, route violations and power
flow:
	$(PYTHON) -m tacmir.flow
