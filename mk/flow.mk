.PHONY: flow

# the flow's work stays in build/flow
flow:
	python3 scripts/logic_flow.py --work build/flow
